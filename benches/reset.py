"""Reset test of conversion_control alone in Icarus, with unknown output bits and restarts after short resets."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import icarus, ngspice  # noqa: E402

ROOT = icarus.ROOT
SOURCES = [ROOT / "tests" / "logic" / "reset_test.sv", ROOT / "rtl" / "conversion_control.sv"]
COUNTS = ["checked_bits", "restarts", "restart_errors", "unknown_outputs"]


def main():
    folder = icarus.folder("reset")
    compiled = icarus.build(SOURCES, folder / "reset_test.vvp")
    text = icarus.simulate(compiled, [], folder, "reset_test")
    counts, failures = icarus.summary(text, COUNTS, ["unknown_outputs", "restart_errors"])
    if counts["checked_bits"] == 0 or counts["restarts"] == 0:
        raise icarus.IcarusError("the test checked no output bit or no restart")
    for line in failures:
        ngspice.note(line)
    icarus.report({**counts, "cpu_seconds": ngspice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except icarus.IcarusError as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        sys.exit(1)
