"""SNDR of the real-number model with the corner's parameters, -1 dBFS tone near 100 kHz."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import design, model, modulator, ngspice, parameters, spectrum  # noqa: E402

RATE = 1 / design.CLOCK_PERIOD
POINTS = 16384
BAND = 350e3
TONE = 100e3
LEVEL_DBFS = -1.0
# The search ends by the ninth clock; the record starts well after it.
LEAD_CLOCKS = 64
FIRST_EDGE = modulator.POWER_UP + 10e-9


def tone(frequency, level_dbfs):
    """Cycles in the record, and the sine's amplitude, frequency and offset about mid-scale."""
    cycles = spectrum.coherent_cycles(frequency, RATE, POINTS)
    amplitude = design.CODES / 2 * design.LSB * 10 ** (level_dbfs / 20)
    return cycles, (amplitude, cycles * RATE / POINTS, design.VREFN + design.CODES / 2 * design.LSB)


def released_reset():
    """RST_N falls at 1 ns and rises 20 ns before the first edge."""
    return [(0.0, 1.0), (1e-9, 1.0), (1.2e-9, 0.0), (FIRST_EDGE - 20e-9, 0.0), (FIRST_EDGE - 19.8e-9, 1.0)]


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    values, notes = parameters.collect(folder, settings)
    parameters.write(folder / "parameters.txt", values)

    cycles, sine = tone(TONE, LEVEL_DBFS)
    clocks = LEAD_CLOCKS + POINTS
    model.write_stimulus(folder / "tone.stimulus", FIRST_EDGE, clocks, released_reset(), sine=sine)
    records = model.run(folder, "tone", folder / "parameters.txt", folder / "tone.stimulus", clocks)
    codes = [record["code"] for record in records[LEAD_CLOCKS:]]
    sndr = spectrum.sndr(codes, cycles, spectrum.band_bins(BAND, RATE, POINTS))
    (folder / "tone_codes.txt").write_text("\n".join(map(str, codes)) + "\n")
    levels = spectrum.dbfs(codes, design.CODES / 2)
    (folder / "spectrum.csv").write_text("frequency_hz,power_dbfs\n" + "".join(
        f"{index * RATE / POINTS:.1f},{level:.2f}\n" for index, level in enumerate(levels)))

    ngspice.report({
        "sndr_db": sndr, "tone_hz": sine[1], "trim_code": notes["trim_code"],
        "input_gain": values["input_gain"], "dac_gain": values["dac_gain"], "hold_gain": values["hold_gain"],
        "memory_pct": 100 * values["memory"],
        "offset_down_mv": 1e3 * values["offset_down"], "offset_up_mv": 1e3 * values["offset_up"],
        "leakage_pa": 1e12 * values["leakage"], "preamp_gain": values["preamp_gain"],
        "group_delay_ns": 1e9 * notes["group_delay"], "alpha": notes["alpha"],
        "latch_offset_mv": 1e3 * notes["latch_offset"], "threshold_7_8_lsb": notes["threshold8"],
        "threshold_8_9_lsb": notes["threshold9"], "hold_noise_uv": 1e6 * values["hold_noise"],
        "preamp_noise_uv": 1e6 * values["preamp_noise"], "cpu_seconds": ngspice.cpu_seconds()})


if __name__ == "__main__":
    try:
        main()
    except (*model.ERRORS, spectrum.SpectrumError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
