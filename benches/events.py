"""Event reduction of adaptive resolution on the real-number model, -3 dBFS tone near 300 kHz."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model as model_bench  # noqa: E402
from abeam import design, measure, model, ngspice, parameters, spectrum  # noqa: E402

CLOCKS = 4096
TONE = 300e3
LEVEL_DBFS = -3.0
# Crossings of the ideal input are counted on a grid of this many points per clock.
GRID = 32


def level_crossings(amplitude, frequency, offset, start, stop):
    """Times that a sine crosses a decision level (k + 0.5 LSB above VREFN) between start and stop."""
    import math

    steps = int(round((stop - start) / design.CLOCK_PERIOD * GRID))
    if steps < 1:
        raise measure.MeasureError("the window holds no clock")
    count, previous = 0, None
    for index in range(steps + 1):
        time = start + index * design.CLOCK_PERIOD / GRID
        level = round(design.ideal_code(offset + amplitude * math.sin(2 * math.pi * frequency * time)))
        if previous is not None:
            count += abs(level - previous)
        previous = level
    return count


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    values, notes = parameters.collect(folder, settings)
    parameters.write(folder / "parameters.txt", values)

    _, sine = model_bench.tone(TONE, LEVEL_DBFS)
    clocks = model_bench.LEAD_CLOCKS + CLOCKS
    model.write_stimulus(folder / "tone.stimulus", model_bench.FIRST_EDGE, clocks, model_bench.released_reset(), sine=sine)
    records = model.run(folder, "tone", folder / "parameters.txt", folder / "tone.stimulus", clocks)
    counted = records[model_bench.LEAD_CLOCKS:]
    events = sum(record["cng"] for record in counted)
    if events == 0:
        raise measure.MeasureError("the model made no event on the tone")

    # Edge k+1 carries the input at the sampling instant of cycle k, so the window of the
    # crossings is the counted edges less one clock, at the sampling instant.
    first = model_bench.FIRST_EDGE + (counted[0]["edge"] - 2) * design.CLOCK_PERIOD + design.CLOCK_HIGH - design.TAU_D
    crossings = level_crossings(*sine, first, first + len(counted) * design.CLOCK_PERIOD)
    steps = [record["delta"] for record in counted if record["cng"]]

    ngspice.report({
        "reduction": crossings / events, "crossings": crossings, "events": events,
        "mean_step_lsb": sum(steps) / len(steps), "tone_hz": sine[1], "trim_code": notes["trim_code"],
        "cpu_seconds": ngspice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (*model.ERRORS, spectrum.SpectrumError) as error:
        print(f"events bench failed: {error}", file=sys.stderr)
        sys.exit(1)
