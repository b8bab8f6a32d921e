"""Writes doc/datasheet.md and its plots from the template and the last whole sign-off run."""

import csv
import pathlib
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import psr  # noqa: E402
import tran  # noqa: E402
from abeam import design, measure, modulator, ngspice  # noqa: E402

CORNERS = ("tt", "ss", "ss_cold", "ff")
QUANTIZER_CORNERS = CORNERS + ("ff_hot",)  # its configuration adds ff at 85 C and 1.32 V
VDDD = {"tt": 1.2, "ss": 1.08, "ss_cold": 1.08, "ff": 1.32}

# Where each bench's figure comes from.
SOURCES = {
    "tran": "transistors, extracted quantizer",
    "tran_bottom": "transistors, extracted quantizer",
    "psr": "transistors, extracted quantizer",
    "gain": "schematic, extracted quantizer as load",
    "rdy": "extracted",
    "offset": "schematic, extracted latch, mismatch",
    "startup": "schematic",
    "memory": "schematic, extracted quantizer as load",
    "leakage": "schematic",
    "carry": "schematic, mismatch",
    "model": "model, parameters from block runs",
    "events": "model, parameters from block runs",
    "logic": "RTL around the model",
    "reset": "RTL",
    "flow": "routed logic",
}


# Rows whose source differs from their bench's.
ROW_SOURCES = {"model_agreement": "model against transistors, extracted quantizer"}


class DatasheetError(RuntimeError):
    """The run lacks a figure or a file that the datasheet needs."""


# RUN
def read_rows():
    rows = []
    for path in (ROOT / "signoff" / "abeam_delta.limits.toml", ROOT / "signoff" / "abeam_delta.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run make signoff first")
    values = {}
    with open(path) as file:
        for line in csv.DictReader(file):
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
    return values


def bench_figures(run, bench, corner):
    """Every 'name = number' that a bench printed at a corner."""
    folder = run / "spec" / bench / corner
    logs = [folder / "command.log", folder / "run.log"]
    text = "".join(path.read_text() for path in logs if path.exists())
    if not text:
        raise DatasheetError(f"{folder} holds no log")
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text)}


def run_name(run):
    stamp = run.parent.parent / "signoff_run.txt"
    if not stamp.exists():
        raise DatasheetError(f"{stamp} is missing: make signoff writes it")
    return stamp.read_text().strip()


# TABLES
def number(value):
    if value == int(value) and abs(value) < 1e5:
        return str(int(value))
    return f"{value:.3g}" if abs(value) < 100 else f"{value:.0f}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    if row["max"] == 0:
        return "0"
    return f"at most {number(row['max'])}{unit}"


def corner_of(where, corners=CORNERS):
    """The corner of a value's place, such as 'ss_cold ramp=10n', 'tt sample 3' or 'tt, sigma of 30 samples'."""
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in corners:
        raise DatasheetError(f"'{where}' names no corner")
    return corner


def cell(values, corner, corners=CORNERS):
    places = {where: items for where, items in values.items() if corner_of(where, corners) == corner}
    conditions = [where for where in places if "=" in where]
    if conditions:
        return ", ".join(f"{number(places[where][0])} ({where.split(' ', 1)[1]})" for where in sorted(conditions))
    found = [value for items in places.values() for value in items]
    if not found:
        return "-"
    if len(found) == 1:
        return number(found[0])
    return f"{number(min(found))} to {number(max(found))}"


def rows_table(rows, values):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for row in rows:
        name = row["name"]
        if name not in values:
            raise DatasheetError(f"the run holds no figure of row {name}")
        bench = row["figure"].split(".")[0]
        kind = "stretch, " if row.get("stretch") else ""
        if row.get("samples"):
            kind += f"{row['samples']} samples, {row.get('statistic', 'every sample')}, "
        lines.append(f"| {name} | {limit(row)} | " + " | ".join(cell(values[name], corner) for corner in CORNERS)
                     + f" | {kind}{ROW_SOURCES.get(name, SOURCES.get(bench, bench))} |")
    return "\n".join(lines)


def corner_table(run, bench, figures, header):
    lines = ["| " + header + " | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    per_corner = {corner: bench_figures(run, bench, corner) for corner in CORNERS}
    for name, label, scale in figures:
        cells = []
        for corner in CORNERS:
            if name not in per_corner[corner]:
                raise DatasheetError(f"{bench} at {corner} printed no {name}")
            cells.append(f"{per_corner[corner][name] * scale:.3g}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# PLOTS
def plot_spectrum(run, target, name):
    path = run / "spec" / "model" / "ss" / "spectrum.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    with open(path) as file:
        points = [(float(line["frequency_hz"]), float(line["power_dbfs"])) for line in csv.DictReader(file)]
    sndr = bench_figures(run, "model", "ss")["sndr_db"]
    figure, axes = plt.subplots(figsize=(7, 3.4))
    axes.plot([f / 1e3 for f, _ in points[1:]], [p for _, p in points[1:]], linewidth=0.6)
    axes.axvline(350, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-140, 5)
    axes.set_title(f"Model at ss, -1 dBFS tone, 16384 clocks, SNDR {sndr:.1f} dB in 350 kHz\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def ramp_codes(run, corner):
    data = ngspice.table(run / "spec" / "tran" / corner / "tran.txt", modulator.OUTPUTS[:7] + ["vin", "cng", "search"])
    vddd = VDDD[corner]
    _, _, segments, _, ramp_edges = tran.schedule()
    edges = list(range(1, ramp_edges[-1] + 1))
    at = [tran.edge(index) + tran.SAMPLE_AFTER_EDGE for index in edges]
    levels = [measure.sample(data["time"], data[name], at) for name in modulator.OUTPUTS[:7]]
    codes = [measure.decode(list(bits), vddd) for bits in zip(*levels)]
    ideal = [design.ideal_code(vin) for vin in measure.sample(
        data["time"], data["vin"], [tran.edge(index - 1) + design.CLOCK_HIGH - design.TAU_D for index in edges])]
    return edges, codes, ideal


def plot_ramp(run, target, name):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss")):
        edges, codes, ideal = ramp_codes(run, corner)
        figures = bench_figures(run, "tran", corner)
        axis.step(edges, codes, where="post", linewidth=0.9, label="D_OUT")
        axis.plot(edges, ideal, linewidth=0.7, color="grey", label="ideal code of VIN at t_e")
        axis.set_xlabel("clock edge")
        axis.set_title(f"{corner}: lock {figures['lock_clocks']:.0f} clocks, ramp error {figures['ramp_error_lsb']:.2f} LSB", fontsize=9)
    axes[0].set_ylabel("code")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Transistors, extracted quantizer: resets to 0.6, 1.05 and 0.15 V, then the ramp\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


def plot_ripple(run, target, name):
    figure, axis = plt.subplots(figsize=(7, 3.2))
    step_at, trend, start, stop = psr.windows()
    for corner in CORNERS:
        data = ngspice.table(run / "spec" / "psr" / corner / "psr.txt", ["vres"])
        gain = bench_figures(run, "psr", corner)["hold_gain"]
        fit = [(t, v) for t, v in zip(data["time"], data["vres"]) if trend[0] <= t <= trend[1]]
        mean_t = sum(t for t, _ in fit) / len(fit)
        mean_v = sum(v for _, v in fit) / len(fit)
        slope = sum((t - mean_t) * (v - mean_v) for t, v in fit) / sum((t - mean_t) ** 2 for t, _ in fit)
        window = [(t, v - mean_v - slope * (t - mean_t)) for t, v in zip(data["time"], data["vres"]) if start <= t <= stop]
        axis.plot([(t - start) * 1e6 for t, _ in window], [v / gain * 1e3 for _, v in window], linewidth=0.8, label=corner)
    axis.set_xlabel("time from the start of the ripple (us)")
    axis.set_ylabel("held residue at the input (mV)")
    axis.legend(fontsize=7)
    axis.set_title(f"Transistors: 20 mV, 1 MHz on VDDA, held residue about its trend\n{name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=110)
    plt.close(figure)


# DOCUMENT
def quantizer_table(run):
    """RDY and code errors of the quantizer's own configuration, whose rdy bench adds the bisections."""
    quantizer = run.parent / "quantizer"
    values = read_values(quantizer)
    lines = ["| Quantizer alone, bin centres and inputs within 1 uV of four thresholds | "
             + " | ".join(QUANTIZER_CORNERS) + " |", "|---" * (len(QUANTIZER_CORNERS) + 1) + "|"]
    for name, label in (("rdy_delay", "RDY after the end of sampling, worst (ns), limit 15"),
                        ("quantizer_codes", "conversions off their code or off the two codes beside a threshold")):
        if name not in values:
            raise DatasheetError(f"{quantizer} holds no figure of row {name}")
        lines.append(f"| {label} | " + " | ".join(cell(values[name], corner, QUANTIZER_CORNERS)
                                                  for corner in QUANTIZER_CORNERS) + " |")
    return "\n".join(lines)


def main(run, out):
    run, out = pathlib.Path(run), pathlib.Path(out)
    name = run_name(run)
    rows = read_rows()
    values = read_values(run)
    plot_spectrum(run, out / "datasheet_spectrum.png", name)
    plot_ramp(run, out / "datasheet_ramp.png", name)
    plot_ripple(run, out / "datasheet_ripple.png", name)

    model = bench_figures(run, "model", "ss")
    events = bench_figures(run, "events", "tt")
    fields = {
        "RUN": name,
        "ROWS": rows_table(rows, values),
        "QUANTIZER": quantizer_table(run),
        "IDLE": corner_table(run, "tran", [
            ("idle_event_rate", "events per clock, with noise", 1),
            ("idle_levels_with_events", "levels of 20 with any event, with noise", 1),
            ("idle_event_rate_noiseless", "events per clock, without noise", 1),
            ("idle_levels_with_events_noiseless", "levels of 20 with any event, without noise", 1),
            ("leakage_pa", "hold-node leakage in the model (pA)", 1)], "Model, DC inputs over one LSB"),
        "LEAKAGE": corner_table(run, "leakage", [
            ("leakage_pa", "leakage into the hold node (pA)", 1),
            ("hold_drift_lsb", "drift over 16 clocks (LSB)", 1)], "Leakage bench"),
        "STILL": corner_table(run, "tran", [
            ("events_after_lock_060", "events after lock at 0.6 V", 1),
            ("events_after_lock_105", "events after lock at 1.05 V", 1),
            ("events_after_lock_015", "events after lock at 0.15 V", 1)], "Transistors, DC segments of tran"),
        "AGREE": corner_table(run, "tran", [
            ("code_diff_lsb", "largest code difference on the counted clocks (LSB)", 1),
            ("mean_diff_lsb", "mean difference, model less transistors (LSB)", 1),
            ("search_diff_lsb", "largest difference in the search (LSB)", 1),
            ("transistor_ramp_offset_lsb", "offset that ramp_error removes, transistors (LSB)", 1),
            ("model_ramp_offset_lsb", "offset that ramp_error removes, model (LSB)", 1)], "Agreement"),
        "SNDR": f"{model['sndr_db']:.1f}",
        "HOLD_NOISE": f"{model['hold_noise_uv']:.0f}",
        "HOLD_NOISE_LSB": f"{model['hold_noise_uv'] * 1e-6 / model['hold_gain'] / design.LSB:.3f}",
        "PREAMP_NOISE": f"{model['preamp_noise_uv']:.0f}",
        "PREAMP_NOISE_LSB": f"{model['preamp_noise_uv'] * 1e-6 / design.LSB:.3f}",
        "REDUCTION": f"{events['reduction']:.2f}",
        "MEAN_STEP": f"{events['mean_step_lsb']:.2f}",
    }
    template = (out / "datasheet_template.md").read_text()
    missing = set(re.findall(r"\{\{(\w+)\}\}", template)) - set(fields)
    if missing:
        raise DatasheetError("the template asks for " + ", ".join(sorted(missing)))
    text = re.sub(r"\{\{(\w+)\}\}", lambda match: fields[match[1]], template)
    (out / "datasheet.md").write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: datasheet.py SIGNOFF_RUN DOC_FOLDER")
    try:
        main(*sys.argv[1:])
    except (DatasheetError, ngspice.SimulationError, measure.MeasureError, KeyError, OSError) as error:
        sys.exit(f"datasheet: {error}")
