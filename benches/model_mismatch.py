"""SNDR of the real-number model at the corner over 30 seeded draws of DAC mismatch and offset."""

import pathlib
import random
import statistics
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import model as model_bench  # noqa: E402
from abeam import design, model, ngspice, parameters, spectrum  # noqa: E402

DRAWS = 30
# The kit's MIM mismatch for a 1.15 um unit, and the offset at VRES that the offset bench
# measured (30 samples at tt, pre-amplifier and latch).
UNIT_SIGMA = 0.0087
OFFSET_SIGMA = 2.0e-3


def drawn(values, seed):
    """Parameters with every DAC and C_S unit and the offset at VRES drawn for one seed."""
    rng = random.Random(seed)
    sample_unit = sum(1 + UNIT_SIGMA * rng.gauss(0, 1) for _ in range(128)) / 128
    result = dict(values, seed=seed)
    # A weight is its unit count and the carry's measured excess, which the draw keeps.
    for bit in range(7):
        weight = values[f"weight{bit}"]
        units = round(weight)
        result[f"weight{bit}"] = sum(1 + UNIT_SIGMA * rng.gauss(0, 1) for _ in range(units)) / sample_unit + weight - units
    offset = OFFSET_SIGMA * rng.gauss(0, 1)
    result["offset_down"] = values["offset_down"] + offset
    result["offset_up"] = values["offset_up"] + offset
    return result


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    values, notes = parameters.collect(folder, settings)
    cycles, sine = model_bench.tone(model_bench.TONE, model_bench.LEVEL_DBFS)
    clocks = model_bench.LEAD_CLOCKS + model_bench.POINTS
    model.write_stimulus(folder / "tone.stimulus", model_bench.FIRST_EDGE, clocks, model_bench.released_reset(), sine=sine)
    compiled = model.build(folder)
    band = spectrum.band_bins(model_bench.BAND, model_bench.RATE, model_bench.POINTS)
    figures = []
    for seed in range(1, DRAWS + 1):
        parameters.write(folder / f"draw{seed}.parameters", drawn(values, seed))
        records = model.run(folder, f"draw{seed}", folder / f"draw{seed}.parameters", folder / "tone.stimulus", clocks, compiled)
        figures.append(spectrum.sndr([record["code"] for record in records[model_bench.LEAD_CLOCKS:]], cycles, band))
        ngspice.note(f"draw {seed}: {figures[-1]:.2f} dB")
    ngspice.report({"sndr_min_db": min(figures), "sndr_mean_db": statistics.mean(figures),
                    "sndr_sigma_db": statistics.stdev(figures), "draws": DRAWS, "trim_code": notes["trim_code"],
                    "cpu_seconds": ngspice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (*model.ERRORS, spectrum.SpectrumError) as error:
        print(f"model mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
