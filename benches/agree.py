"""Model against transistors, clock by clock, from the 0.15 V reset through the ramp."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tran  # noqa: E402
from abeam import design, measure, model, modulator, ngspice, parameters  # noqa: E402

START = 0.15
SEGMENT_CLOCKS = tran.SEGMENT_CLOCKS

# IDLE SWEEP
# DC inputs over one LSB about level 64 in twenty steps, each held for 200 clocks, with the
# corner's leakage and the refresh; the first 20 clocks after each step are left out.
IDLE_LEVELS = 20
IDLE_CLOCKS = 200
IDLE_SETTLE = 20


def schedule():
    """VIN, RST_N, the DC segment's edges and the ramp's edges, as tran's last segment."""
    edge = tran.edge
    vin = [(0.0, START)]
    reset = modulator.reset_start()
    rise = edge(1) + 30e-9
    reset += [(rise, 0.0), (rise + 0.2e-9, "{vddd}")]
    segment = list(range(2, 2 + SEGMENT_CLOCKS))
    index = segment[-1]
    ramp_start = edge(index) + design.CLOCK_HIGH - design.TAU_D
    ramp_top = ramp_start + tran.RAMP_CLOCKS * design.CLOCK_PERIOD
    vin += [(ramp_start, START), (ramp_top, START + tran.RAMP_CLOCKS * tran.RAMP_STEP),
            (ramp_top + tran.RAMP_CLOCKS * design.CLOCK_PERIOD, START)]
    ramp = list(range(index + 1, index + 2 * tran.RAMP_CLOCKS + 2))
    return vin, reset, segment, ramp


def logic_levels(points):
    return [(time, 1.0 if isinstance(level, str) else float(level > 0.5)) for time, level in points]


def transistors(folder, settings, code, vin, reset, last):
    """Codes and SEARCH after every edge from edge 0 to last, indexed by the edge."""
    stop = tran.edge(last) + tran.SAMPLE_AFTER_EDGE + 1e-9
    clock = modulator.clock_edges(last + 1, tran.FIRST_EDGE)
    bits = [f"v({name})" for name in modulator.OUTPUTS[:7]]
    deck = (ngspice.top_level(folder) + modulator.fixture(modulator.source_text(vin), modulator.source_text(clock),
                                                          modulator.source_text(reset), code))
    control = (modulator.run(bits + ["v(vin)", "v(cng)", "v(search)"])
               + "set wr_singlescale\nwrdata tran.txt " + " ".join(bits) + " v(vin) v(cng) v(search)\n.endc\n")
    ngspice.run("tran", deck + modulator.transient(stop) + control, folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    data = tran.ngspice_table(folder / "tran.txt")
    vddd = float(settings["SIGNOFF_VDDD"])
    at = [tran.edge(index) + tran.SAMPLE_AFTER_EDGE for index in range(last + 1)]
    levels = [measure.sample(data["time"], data[name], at) for name in modulator.OUTPUTS[:7]]
    codes = [measure.decode(list(bits), vddd) for bits in zip(*levels)]
    searching = measure.sample(data["time"], data["search"], at)
    return codes, searching, data


def idle_sweep(folder, values, noise):
    """Events per clock of the model on DC inputs over one LSB, and the levels that made any."""
    quiet = dict(values)
    if not noise:
        quiet["hold_noise"] = quiet["preamp_noise"] = 0.0
    name = "idle_noise" if noise else "idle_quiet"
    parameters.write(folder / f"{name}.parameters", quiet)
    first = tran.FIRST_EDGE
    vin, base = [], design.VREFN + 64 * design.LSB
    for step in range(IDLE_LEVELS):
        at = first + step * IDLE_CLOCKS * design.CLOCK_PERIOD + 10e-9
        level = base + step / IDLE_LEVELS * design.LSB
        vin += [(at, vin[-1][1] if vin else level), (at + 1e-9, level)]
    vin[0] = (0.0, vin[0][1])
    clocks = IDLE_LEVELS * IDLE_CLOCKS
    reset = [(0.0, 1.0), (1e-9, 1.0), (1.2e-9, 0.0), (first - 20e-9, 0.0), (first - 19.8e-9, 1.0)]
    model.write_stimulus(folder / f"{name}.stimulus", first, clocks, reset, vin=vin)
    records = model.run(folder, name, folder / f"{name}.parameters", folder / f"{name}.stimulus", clocks)
    events, busy = 0, 0
    for step in range(IDLE_LEVELS):
        window = records[step * IDLE_CLOCKS + IDLE_SETTLE:(step + 1) * IDLE_CLOCKS]
        count = sum(record["cng"] for record in window)
        events += count
        busy += count > 0
    return events / (IDLE_LEVELS * (IDLE_CLOCKS - IDLE_SETTLE)), busy


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    noisy, notes = parameters.collect(folder, settings)
    values = dict(noisy, hold_noise=0.0, preamp_noise=0.0)
    parameters.write(folder / "parameters.txt", values)

    vin, reset, segment, ramp = schedule()
    last = ramp[-1] + 1
    codes, searching, data = transistors(folder, settings, notes["trim_code"], vin, reset, last)

    # The model's first edge is the transistors' edge 0, so both lists are indexed by the edge.
    model.write_stimulus(folder / "ramp.stimulus", tran.FIRST_EDGE, last + 1, logic_levels(reset), vin=vin)
    records = model.run(folder, "ramp", folder / "parameters.txt", folder / "ramp.stimulus", last + 1)
    model_codes = [record["code"] for record in records]

    # COUNTED CLOCKS
    # As ramp_error counts them on the transistors: after lock and after SEARCH falls. The code
    # after edge k + 1 is compared.
    segment_codes = [codes[index] for index in segment]
    offset = measure.shared_offset([(segment_codes, START)])
    lock = measure.segment_lock(segment_codes, START, offset)
    tracking = measure.first_low([searching[index] for index in segment], float(settings["SIGNOFF_VDDD"]))
    first = segment[max((lock or 1) - 1, tracking - 1)]
    counted = list(range(first, ramp[-1]))
    differences = [model_codes[index + 1] - codes[index + 1] for index in counted]
    search = [abs(model_codes[index] - codes[index]) for index in segment[:tracking + 1]]
    ngspice.note("transistor codes: " + " ".join(map(str, codes)))
    ngspice.note("model codes:      " + " ".join(map(str, model_codes)))
    ngspice.note("counted edges " + f"{counted[0] + 1} to {counted[-1] + 1}, differences " + " ".join(f"{value:+d}" for value in differences))

    inputs = measure.sample(data["time"], data["vin"], [tran.edge(index) + design.CLOCK_HIGH - design.TAU_D for index in counted])
    _, transistor_offset = measure.ramp_error(measure.code_errors([codes[index + 1] for index in counted], inputs))
    _, model_offset = measure.ramp_error(measure.code_errors([model_codes[index + 1] for index in counted], inputs))

    idle_rate, idle_levels = idle_sweep(folder, noisy, noise=True)
    quiet_rate, quiet_levels = idle_sweep(folder, values, noise=False)

    figures = {
        "code_diff_lsb": max(abs(value) for value in differences),
        "mean_diff_lsb": sum(differences) / len(differences),
        "search_diff_lsb": max(search),
        "transistor_ramp_offset_lsb": transistor_offset, "model_ramp_offset_lsb": model_offset,
        "transistor_lock_clocks": lock if lock is not None else len(segment_codes) + 1,
        "counted_clocks": len(counted), "trim_code": notes["trim_code"],
        "idle_event_rate": idle_rate, "idle_levels_with_events": idle_levels,
        "idle_event_rate_quiet": quiet_rate, "idle_levels_with_events_quiet": quiet_levels,
        "leakage_pa": 1e12 * values["leakage"],
        "cpu_seconds": ngspice.cpu_seconds(),
    }
    figures["cpu_per_clock"] = measure.per_clock(figures["cpu_seconds"], last + 1)
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except model.ERRORS as error:
        print(f"agree bench failed: {error}", file=sys.stderr)
        sys.exit(1)
