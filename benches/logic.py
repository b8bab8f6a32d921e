"""Self-checking bench of the logic inside the real-number model, in Icarus."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import icarus, model, ngspice  # noqa: E402

ROOT = icarus.ROOT
# The model's blocks in the model's order, with this bench in place of the model's own.
BLOCKS = [path for path in model.SOURCES if path.parent.name == "model" and path.name != "testbench.sv"]
SOURCES = BLOCKS + [ROOT / "tests" / "logic" / "logic_bench.sv", ROOT / "rtl" / "conversion_control.sv"]
PARAMETERS = ROOT / "tests" / "cases" / "logic_parameters.txt"
STIMULUS = ROOT / "tests" / "cases" / "logic_stimulus.txt"

STEPS = [f"steps_{direction}_{size}" for direction in ("up", "down") for size in range(1, 6)]
COVERAGE = ["searches"] + STEPS + ["saturated_low", "saturated_high", "clipped_steps", "refreshes",
                                   "mid_run_resets", "short_resets"]
COUNTS = ["clocks", "checks"] + COVERAGE + ["failures"]


def main():
    folder = icarus.folder("logic")
    for path in (PARAMETERS, STIMULUS):
        if not path.exists():
            raise icarus.IcarusError(f"{path} is missing")
    compiled = icarus.build(SOURCES, folder / "logic_bench.vvp")
    text = icarus.simulate(compiled, [f"+parameters={PARAMETERS}", f"+stimulus={STIMULUS}"], folder, "logic_bench")
    counts, failures = icarus.summary(text, COUNTS, ["failures"])
    if counts["clocks"] == 0 or counts["checks"] == 0:
        raise icarus.IcarusError("the bench checked no clock")
    for line in failures:
        ngspice.note(line)
    icarus.report({**counts, "cpu_seconds": ngspice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except icarus.IcarusError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
