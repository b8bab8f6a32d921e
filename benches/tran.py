"""Search-and-ramp bench of the whole modulator on transistors, and the model on the same input.

With --bottom, the segment before the reset of the 0.15 V segment holds VIN at 0.1 V, the bottom of
the input range, for 30 clocks instead of 1.12 V for 6, and the bench runs the transistors alone.
"""

import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import design, measure, model, modulator, ngspice, parameters  # noqa: E402

T = design.CLOCK_PERIOD
FIRST_EDGE = modulator.POWER_UP + 10e-9
# Lock is expected at clock 9, and the settled code is the mean of the 4 clocks after it. A
# segment that has not locked by its last clock fails the bench.
SEGMENT_CLOCKS = 13
SETTLED_CLOCKS = 4

# The code reaches 127 within two clocks of the step, and the last four are counted.
ABOVE_RANGE_CLOCKS = 6
RAMP_CLOCKS = 24
RAMP_STEP = 4 * design.LSB
DC_INPUTS = (0.6, 1.05, 0.15)
ABOVE_RANGE = 1.12

# The ramp after a still input at the bottom of the range: the code comes down from 1.05 V at 5 LSB
# per clock and rests at 0 for the last six of the 30 clocks before the reset.
BOTTOM = 0.1
BOTTOM_CLOCKS = 30
SAMPLE_AFTER_EDGE = 15e-9

# The whole modulator's transient runs at reltol 5e-4, which gave the same code after every
# edge as 1e-4 at tt and ss_cold in 0.59 of the CPU time. At 1e-3 it stopped with a timestep
# too small at tt.
RELTOL = 5e-4

# IDLE SWEEP
# The model alone on DC inputs over one LSB above level 64 in twenty steps, each held for 200
# clocks, with the corner's leakage and the refresh; the first 20 clocks of each are left out.
IDLE_LEVELS = 20
IDLE_CLOCKS = 200
IDLE_SETTLE = 20


def edge(index):
    return FIRST_EDGE + index * T


def schedule(before=ABOVE_RANGE, before_clocks=ABOVE_RANGE_CLOCKS):
    """Input, reset and the clocks of each segment, as edge indices.

    Each reset falls 20 ns after the last counted edge, once its code has been sampled, while
    VIN moves to the next level, and rises a clock later, so the logic sees the release at the
    following edge. VIN moves to before after the 1.05 V segment and stays there for
    before_clocks.
    """
    vin = [(0.0, DC_INPUTS[0])]
    reset = modulator.reset_start()
    segments, index = [], 1
    for number, level in enumerate(DC_INPUTS):
        if number:
            at = edge(index) + 20e-9
            vin += [(at, vin[-1][1]), (at + 5e-9, level)]
            reset += [(at, "{vddd}"), (at + 0.2e-9, 0.0)]
            index += 1
        rise = edge(index) + 30e-9
        reset += [(rise, 0.0), (rise + 0.2e-9, "{vddd}")]
        release = index + 1
        segments.append({"vin": level, "release": release, "edges": list(range(release, release + SEGMENT_CLOCKS))})
        index = release + SEGMENT_CLOCKS - 1
        if level == 1.05:
            at = edge(index) + 12e-9
            vin += [(at, level), (at + 5e-9, before)]
            above = list(range(index + 1, index + 1 + before_clocks))
            index = above[-1]
    ramp_start = edge(index) + design.CLOCK_HIGH - design.TAU_D
    ramp_top = ramp_start + RAMP_CLOCKS * T
    ramp_end = ramp_top + RAMP_CLOCKS * T
    vin += [(ramp_start, DC_INPUTS[-1]), (ramp_top, DC_INPUTS[-1] + RAMP_CLOCKS * RAMP_STEP), (ramp_end, DC_INPUTS[-1])]
    ramp_edges = list(range(index + 1, index + 2 * RAMP_CLOCKS + 2))
    return vin, reset, segments, above, ramp_edges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bottom", action="store_true", help="VIN at the bottom of the range before the ramp's reset; transistors alone")
    bottom = parser.parse_args().bottom
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    details = {}
    code, total, gains = modulator.trim_search(folder, settings, details)
    ngspice.note(f"trim: code {code}, G_total {total:.4f}; " + "; ".join(f"{c}: G_S {g[0]:.4f} G_A {g[1]:.3f}" for c, g in gains.items()))

    # TRANSISTORS
    vin, reset, segments, above, ramp_edges = schedule(BOTTOM, BOTTOM_CLOCKS) if bottom else schedule()
    last = ramp_edges[-1] + 1
    stop = edge(last) + SAMPLE_AFTER_EDGE + 1e-9
    clock = modulator.clock_edges(last + 1, FIRST_EDGE)
    bits = [f"v({name})" for name in modulator.OUTPUTS[:7]]
    powered = ["v(vdda)", "v(vddd)", "v(vcm_source)", "v(vrefp_source)", "v(vrefn_source)",
               "vdda_source#branch", "vddd_source#branch", "vcm_source#branch", "vrefp_source#branch", "vrefn_source#branch"]
    deck = (ngspice.top_level(folder) + modulator.fixture(modulator.source_text(vin), modulator.source_text(clock),
                                                          modulator.source_text(reset), code))
    control = (modulator.run(bits + ["v(vin)", "v(cng)", "v(search)"] + powered, RELTOL)
               + "set wr_singlescale\nwrdata tran.txt " + " ".join(bits) + " v(vin) v(cng) v(search)\n"
               + "let analog = -v(vdda)*i(vdda_source) - v(vcm_source)*i(vcm_source) - v(vrefp_source)*i(vrefp_source) - v(vrefn_source)*i(vrefn_source)\n"
               + "let digital = -v(vddd)*i(vddd_source)\n"
               + f"meas tran analog_power avg analog from={FIRST_EDGE:.6g} to={stop:.6g}\n"
               + f"meas tran digital_power avg digital from={FIRST_EDGE:.6g} to={stop:.6g}\n.endc\n")
    text = ngspice.run("tran", deck + modulator.transient(stop) + control, folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    power = ngspice.measured(text, ["analog_power", "digital_power"])
    vddd = float(settings["SIGNOFF_VDDD"])
    run = Run(folder / "tran.txt", vddd, last)
    figures = evaluate(run, segments, above, ramp_edges)
    figures["analog_power_uw"] = power["analog_power"] * 1e6
    figures["digital_power_uw"] = power["digital_power"] * 1e6
    figures["trim_code"] = code
    transistor_seconds = ngspice.cpu_seconds()
    if bottom:
        figures = {name: figures[name] for name in ("lock_clocks", "ramp_error_lsb", "static_offset_lsb", "ramp_offset_lsb", "trim_code")}
        figures["code_at_bottom"] = run.codes[above[-1]]
        figures["cpu_seconds"] = transistor_seconds
        figures["cpu_per_clock"] = measure.per_clock(transistor_seconds, last + 1)
        ngspice.report(figures)
        return

    # MODEL ON THE SAME INPUT
    # Parameters from block runs at the corner, with this bench's own trim search. The model
    # runs without noise, as the transient has none, and its first edge is edge 0 here.
    noisy, notes = parameters.collect(folder, settings, trim=(code, total, gains, details))
    values = dict(noisy, hold_noise=0.0, preamp_noise=0.0)
    parameters.write(folder / "parameters.txt", values)
    model.write_stimulus(folder / "tran.stimulus", FIRST_EDGE, last + 1, logic_levels(reset), vin=vin)
    records = model.run(folder, "tran", folder / "parameters.txt", folder / "tran.stimulus", last + 1)
    figures.update(agreement(run, [record["code"] for record in records], segments, figures["ramp_counted"]))

    idle_rate, idle_levels = idle_sweep(folder, noisy, noise=True)
    still_rate, still_levels = idle_sweep(folder, values, noise=False)
    figures.update({"idle_event_rate": idle_rate, "idle_levels_with_events": idle_levels,
                    "idle_event_rate_noiseless": still_rate, "idle_levels_with_events_noiseless": still_levels,
                    "leakage_pa": 1e12 * values["leakage"]})
    del figures["ramp_counted"]

    figures["cpu_seconds"] = ngspice.cpu_seconds()
    figures["cpu_seconds_transistors"] = transistor_seconds
    figures["cpu_per_clock"] = measure.per_clock(transistor_seconds, last + 1)
    ngspice.report(figures)


class Run:
    """Codes, CNG and SEARCH of the transistor run after every edge, indexed by the edge."""

    def __init__(self, path, vddd, last):
        self.data = ngspice_table(path)
        self.vddd = vddd
        at = [edge(index) + SAMPLE_AFTER_EDGE for index in range(last + 1)]
        levels = [measure.sample(self.data["time"], self.data[name], at) for name in modulator.OUTPUTS[:7]]
        self.codes = [measure.decode(list(bits), vddd) for bits in zip(*levels)]
        self.cng = [measure.decode([level], vddd) for level in measure.sample(self.data["time"], self.data["cng"], at)]
        self.search = measure.sample(self.data["time"], self.data["search"], at)

    def inputs(self, edges):
        """VIN at the sampling instant of the cycle after each edge."""
        return measure.sample(self.data["time"], self.data["vin"], [edge(index) + design.CLOCK_HIGH - design.TAU_D for index in edges])


def evaluate(run, segments, above, ramp_edges):
    dc = [([run.codes[index] for index in segment["edges"]], segment["vin"]) for segment in segments]
    offset = measure.shared_offset(dc, SETTLED_CLOCKS)
    figures, locks = {}, []
    for (codes, level), segment in zip(dc, segments):
        lock = measure.segment_lock(codes, level, offset, clocks=SETTLED_CLOCKS)
        if lock is None:
            raise measure.MeasureError(f"the {level} V segment did not lock within {len(codes)} clocks: {codes}")
        locks.append(lock)

        # Events after lock show a still input chattering about a threshold.
        events = measure.events_after_lock([run.cng[index] for index in segment["edges"]], lock)
        figures[f"events_after_lock_{round(level * 100):03d}"] = events
        ngspice.note(f"segment {level} V: codes {codes}, lock {lock}, {events} events after lock")

    # The clocks that ramp_error counts start after lock and after the search, whose last trial
    # can lie within 1 LSB of the settled code.
    ramp_segment = segments[-1]
    tracking = measure.first_low([run.search[index] for index in ramp_segment["edges"]], run.vddd)
    first = ramp_segment["edges"][max(locks[-1] - 1, tracking - 1)]
    counted = list(range(first, ramp_edges[-1]))
    errors = measure.code_errors([run.codes[index + 1] for index in counted], run.inputs(counted))
    worst, ramp_offset = measure.ramp_error(errors)
    ngspice.note("ramp errors: " + " ".join(f"{error - ramp_offset:+.2f}" for error in errors))

    above_codes = [run.codes[index] for index in above]
    ngspice.note(f"segment before the ramp's reset: codes {above_codes}")
    figures.update({
        "lock_clocks": max(locks), "ramp_error_lsb": worst,
        "static_offset_lsb": offset, "ramp_offset_lsb": ramp_offset,
        "code_above_range": above_codes[-1], "events_above_range": sum(run.cng[index] for index in above[-4:]),
        "ramp_counted": counted})
    return figures


def agreement(run, model_codes, segments, counted):
    """The model's codes against the transistors' on the clocks that ramp_error counts.

    The code after edge k + 1 is compared, as ramp_error reads it. The search clocks of every
    segment are compared too, and only printed.
    """
    differences, largest, mean = measure.code_differences(model_codes, run.codes, [index + 1 for index in counted])
    search = []
    for segment in segments:
        tracking = measure.first_low([run.search[index] for index in segment["edges"]], run.vddd)
        search += [abs(model_codes[index] - run.codes[index]) for index in segment["edges"][:tracking + 1]]
    ngspice.note("transistor codes: " + " ".join(map(str, run.codes)))
    ngspice.note("model codes:      " + " ".join(map(str, model_codes)))
    ngspice.note(f"counted edges {counted[0] + 1} to {counted[-1] + 1}, model less transistors "
                 + " ".join(f"{value:+d}" for value in differences))
    inputs = run.inputs(counted)
    _, transistor_offset = measure.ramp_error(measure.code_errors([run.codes[index + 1] for index in counted], inputs))
    _, model_offset = measure.ramp_error(measure.code_errors([model_codes[index + 1] for index in counted], inputs))
    return {"code_diff_lsb": largest, "mean_diff_lsb": mean,
            "search_diff_lsb": max(search),
            "transistor_ramp_offset_lsb": transistor_offset, "model_ramp_offset_lsb": model_offset,
            "counted_clocks": len(counted)}


def ngspice_table(path):
    return ngspice.table(path, modulator.OUTPUTS[:7] + ["vin", "cng", "search"])


def logic_levels(points):
    return [(time, 1.0 if isinstance(level, str) else float(level > 0.5)) for time, level in points]


def idle_sweep(folder, values, noise):
    """Events per clock of the model on DC inputs over one LSB, and the levels that made any."""
    name = "idle_noise" if noise else "idle_noiseless"
    parameters.write(folder / f"{name}.parameters", values)
    vin, base = [], design.VREFN + 64 * design.LSB
    for step in range(IDLE_LEVELS):
        at = FIRST_EDGE + step * IDLE_CLOCKS * T + 10e-9
        level = base + step / IDLE_LEVELS * design.LSB
        vin += [(at, vin[-1][1] if vin else level), (at + 1e-9, level)]
    vin[0] = (0.0, vin[0][1])
    clocks = IDLE_LEVELS * IDLE_CLOCKS
    reset = [(0.0, 1.0), (1e-9, 1.0), (1.2e-9, 0.0), (FIRST_EDGE - 20e-9, 0.0), (FIRST_EDGE - 19.8e-9, 1.0)]
    model.write_stimulus(folder / f"{name}.stimulus", FIRST_EDGE, clocks, reset, vin=vin)
    records = model.run(folder, name, folder / f"{name}.parameters", folder / f"{name}.stimulus", clocks)
    events, busy = 0, 0
    for step in range(IDLE_LEVELS):
        count = sum(record["cng"] for record in records[step * IDLE_CLOCKS + IDLE_SETTLE:(step + 1) * IDLE_CLOCKS])
        events += count
        busy += count > 0
    return events / (IDLE_LEVELS * (IDLE_CLOCKS - IDLE_SETTLE)), busy


if __name__ == "__main__":
    try:
        main()
    except model.ERRORS as error:
        print(f"tran bench failed: {error}", file=sys.stderr)
        sys.exit(1)
