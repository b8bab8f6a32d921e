"""Builds and runs the real-number model in Icarus, and reads its record."""

import pathlib
import subprocess

from . import design, measure, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / name for name in (
    "model_parameters.sv", "feedback_dac.sv", "preamplifier.sv", "quantizer.sv", "clock_generator.sv",
    "abeam_delta.sv", "testbench.sv")] + [ROOT / "rtl" / "conversion_control.sv"]
FIELDS = ("edge", "code", "cng", "ud", "delta", "search", "q")


class ModelError(RuntimeError):
    """Icarus did not build or finish the model, or its record is not whole."""


def build(folder):
    """Compiles the model into the folder and returns the compiled file."""
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise ModelError("missing model sources: " + ", ".join(missing))
    target = pathlib.Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError("iverilog refused the model: " + (done.stderr or done.stdout).strip())
    return target


def write_stimulus(path, first_edge, clocks, reset, vin=None, sine=None):
    """The stimulus file: vin is a list of PWL points, or sine is (amplitude, frequency, offset)."""
    if (vin is None) == (sine is None):
        raise ModelError("a stimulus has either PWL points or a sine")
    lines = [f"first_edge {first_edge:.12g}", f"clocks {clocks}"]
    if sine is not None:
        lines.append("sine " + " ".join(f"{value:.12g}" for value in sine))
    else:
        lines += [f"vin {time:.12g} {level:.12g}" for time, level in vin]
    lines += [f"reset {time:.12g} {level:.12g}" for time, level in reset]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_record(path, clocks):
    """Records of every clock edge, in order; a short or garbled record raises."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ModelError(f"the model wrote no {path.name}")
    records = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(FIELDS) or not all(word.isdigit() for word in words):
            raise ModelError(f"{path.name} line {number} is not {len(FIELDS)} whole numbers")
        record = dict(zip(FIELDS, map(int, words)))
        if record["edge"] != len(records) + 1 or record["code"] >= design.CODES or record["q"] > 15:
            raise ModelError(f"{path.name} line {number} is out of order or out of range")
        records.append(record)
    if len(records) != clocks:
        raise ModelError(f"{path.name} holds {len(records)} clocks, not {clocks}")
    return records


def run(folder, name, parameters_path, stimulus_path, clocks, compiled=None, minutes=20):
    """Runs the model once and returns its records."""
    folder = pathlib.Path(folder)
    compiled = compiled or build(folder)
    record = folder / f"{name}.record"
    if record.exists():
        record.unlink()
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), f"+parameters={parameters_path}",
                               f"+stimulus={stimulus_path}", f"+record={record}"],
                              capture_output=True, text=True, timeout=minutes * 60, cwd=folder)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model's {name} run passed {minutes} minutes") from None
    (folder / f"{name}.model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model's {name} run failed: " + (done.stdout + done.stderr).strip().split("\n")[-1])
    return read_record(record, clocks)


ERRORS = (ngspice.SimulationError, measure.MeasureError, ModelError)
