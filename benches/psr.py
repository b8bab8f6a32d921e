"""Supply-ripple bench: the held residue's movement under 20 mV, 1 MHz ripple on VDDA."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import design, measure, modulator, ngspice  # noqa: E402

T = design.CLOCK_PERIOD
FIRST_EDGE = modulator.POWER_UP + 10e-9
LOCK_CLOCKS = 14
VIN_STEP = 2e-3
RIPPLE = 0.02
RIPPLE_FREQUENCY = 1e6
RIPPLE_PERIODS = 3

# reltol 5e-4 gave the same ripple as 1e-4 within 0.1 uV at ss_cold (0.7304 against 0.7303 mV) in
# 0.58 of the CPU time.
RELTOL = 5e-4


def windows():
    """VIN step, trend window, start of the ripple and end of the run.

    The clock stops low after the lock, so no update can fire during the ripple.
    """
    clock_end = FIRST_EDGE + LOCK_CLOCKS * T
    step_at = clock_end + 300e-9
    trend = (step_at + 300e-9, step_at + 800e-9)
    ripple_start = trend[1]
    return step_at, trend, ripple_start, ripple_start + RIPPLE_PERIODS / RIPPLE_FREQUENCY


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    code, total, gains = modulator.trim_search(folder, settings)
    ngspice.note(f"trim: code {code}, G_total {total:.4f}")

    step_at, trend, ripple_start, stop = windows()
    clock = modulator.clock_edges(LOCK_CLOCKS, FIRST_EDGE)
    reset = modulator.reset_start() + [(FIRST_EDGE + 30e-9, 0.0), (FIRST_EDGE + 30.2e-9, "{vddd}")]
    vin = [(0.0, design.VCM), (step_at, design.VCM), (step_at + 1e-9, design.VCM + VIN_STEP)]
    ripple = f"sin(0 {RIPPLE} {RIPPLE_FREQUENCY:.6g} {ripple_start:.6g})"
    # The transient takes tran's first step of 0.2 ns. With 0.5 ns it stopped with a timestep too
    # small at ff as the timer ended PHI1E in the first clock.
    body = (ngspice.top_level(folder)
            + modulator.fixture(modulator.source_text(vin), modulator.source_text(clock), modulator.source_text(reset), code, ripple)
            + modulator.transient(stop) + modulator.run(["v(vin)", "v(xdut.vres)"], RELTOL)
            + f"meas tran vin_before avg v(vin) from={step_at - 100e-9:.6g} to={step_at:.6g}\n"
            + f"meas tran vin_after avg v(vin) from={step_at + 200e-9:.6g} to={step_at + 300e-9:.6g}\n"
            + "set wr_singlescale\nwrdata psr.txt v(xdut.vres)\n.endc\n")
    text = ngspice.run("psr", body, folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    values = ngspice.measured(text, ["vin_before", "vin_after"])
    data = ngspice.table(folder / "psr.txt", ["vres"])
    # The hold node drifts with its leakage, so the step is taken about the drift's trend.
    step = measure.detrended_step(data["time"], data["vres"], (step_at - 300e-9, step_at), (step_at + 200e-9, step_at + 300e-9))
    gain = step / (values["vin_after"] - values["vin_before"])
    if not 0.1 < gain < 0.5:
        raise measure.MeasureError(f"G_S of {gain:.4f} from the 2 mV step is no hold-node gain")
    swing = measure.detrended_peak_to_peak(data["time"], data["vres"], trend, (ripple_start, stop))
    cpu = ngspice.cpu_seconds()
    ngspice.report({
        "residue_ripple_mv": swing / gain * 1e3,
        "vres_ripple_mv": swing * 1e3,
        "hold_gain": gain,
        "trim_code": code,
        "cpu_seconds": cpu,
        "cpu_per_clock": measure.per_clock(cpu, LOCK_CLOCKS),
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"psr bench failed: {error}", file=sys.stderr)
        sys.exit(1)
