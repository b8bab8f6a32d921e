"""Search-and-ramp bench of the whole modulator on transistors."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import design, measure, modulator, ngspice  # noqa: E402

T = design.CLOCK_PERIOD
FIRST_EDGE = modulator.POWER_UP + 10e-9
# Lock is expected at clock 9, and the settled code is the mean of the 8 clocks after it.
SEGMENT_CLOCKS = 17

# The code reaches 127 within two clocks of the step, and the last four are counted.
ABOVE_RANGE_CLOCKS = 6
RAMP_CLOCKS = 24
RAMP_STEP = 4 * design.LSB
DC_INPUTS = (0.6, 1.05, 0.15)
ABOVE_RANGE = 1.12
SAMPLE_AFTER_EDGE = 15e-9


def edge(index):
    return FIRST_EDGE + index * T


def schedule():
    """Input, reset and the clocks of each segment, as edge indices.

    Each reset falls 20 ns after the last counted edge, once its code has been sampled, while
    VIN moves to the next level, and rises a clock later, so the logic sees the release at the
    following edge.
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
            vin += [(at, level), (at + 5e-9, ABOVE_RANGE)]
            above = list(range(index + 1, index + 1 + ABOVE_RANGE_CLOCKS))
            index = above[-1]
    ramp_start = edge(index) + design.CLOCK_HIGH - design.TAU_D
    ramp_top = ramp_start + RAMP_CLOCKS * T
    ramp_end = ramp_top + RAMP_CLOCKS * T
    vin += [(ramp_start, DC_INPUTS[-1]), (ramp_top, DC_INPUTS[-1] + RAMP_CLOCKS * RAMP_STEP), (ramp_end, DC_INPUTS[-1])]
    ramp_edges = list(range(index + 1, index + 2 * RAMP_CLOCKS + 2))
    return vin, reset, segments, above, ramp_edges


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    code, total, gains = modulator.trim_search(folder, settings)
    ngspice.note(f"trim: code {code}, G_total {total:.4f}; " + "; ".join(f"{c}: G_S {g[0]:.4f} G_A {g[1]:.3f}" for c, g in gains.items()))

    vin, reset, segments, above, ramp_edges = schedule()
    last = ramp_edges[-1] + 1
    stop = edge(last) + SAMPLE_AFTER_EDGE + 1e-9
    clock = modulator.clock_edges(last + 1, FIRST_EDGE)
    bits = [f"v({name})" for name in modulator.OUTPUTS[:7]]
    powered = ["v(vdda)", "v(vddd)", "v(vcm_source)", "v(vrefp_source)", "v(vrefn_source)",
               "vdda_source#branch", "vddd_source#branch", "vcm_source#branch", "vrefp_source#branch", "vrefn_source#branch"]
    deck = (ngspice.top_level(folder) + modulator.fixture(modulator.source_text(vin), modulator.source_text(clock),
                                                          modulator.source_text(reset), code))
    control = (modulator.run(bits + ["v(vin)", "v(cng)", "v(search)"] + powered)
            + "set wr_singlescale\nwrdata tran.txt " + " ".join(bits) + " v(vin) v(cng) v(search)\n"
            + "let analog = -v(vdda)*i(vdda_source) - v(vcm_source)*i(vcm_source) - v(vrefp_source)*i(vrefp_source) - v(vrefn_source)*i(vrefn_source)\n"
            + "let digital = -v(vddd)*i(vddd_source)\n"
            + f"meas tran analog_power avg analog from={FIRST_EDGE:.6g} to={stop:.6g}\n"
            + f"meas tran digital_power avg digital from={FIRST_EDGE:.6g} to={stop:.6g}\n.endc\n")
    text = ngspice.run("tran", deck + modulator.transient(stop) + control, folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    power = ngspice.measured(text, ["analog_power", "digital_power"])
    figures = evaluate(folder / "tran.txt", segments, above, ramp_edges, float(settings["SIGNOFF_VDDD"]))
    figures["analog_power_uw"] = power["analog_power"] * 1e6
    figures["digital_power_uw"] = power["digital_power"] * 1e6
    figures["trim_code"] = code
    figures["cpu_seconds"] = ngspice.cpu_seconds()
    figures["cpu_per_clock"] = measure.per_clock(figures["cpu_seconds"], last + 1)
    ngspice.report(figures)


def evaluate(path, segments, above, ramp_edges, vddd):
    data = ngspice_table(path)
    times = data["time"]

    def codes_after(edges):
        at = [edge(index) + SAMPLE_AFTER_EDGE for index in edges]
        levels = [measure.sample(times, data[name], at) for name in modulator.OUTPUTS[:7]]
        return [measure.decode(list(bits), vddd) for bits in zip(*levels)]

    def inputs_of(edges):
        return measure.sample(times, data["vin"], [edge(index) + design.CLOCK_HIGH - design.TAU_D for index in edges])

    dc = [(codes_after(segment["edges"]), segment["vin"]) for segment in segments]
    offset = measure.shared_offset(dc)
    locks = []
    for (codes, level), segment in zip(dc, segments):
        lock = measure.segment_lock(codes, level, offset)
        ngspice.note(f"segment {level} V: codes {codes}, lock {lock}")
        locks.append(lock if lock is not None else len(codes) + 1)

    # The clocks that ramp_error counts start after lock and after the search, whose last trial
    # can lie within 1 LSB of the settled code.
    ramp_segment = segments[-1]
    lock = measure.segment_lock(dc[-1][0], ramp_segment["vin"], offset)
    searching = measure.sample(times, data["search"], [edge(index) + SAMPLE_AFTER_EDGE for index in ramp_segment["edges"]])
    tracking = measure.first_low(searching, vddd)
    first = ramp_segment["edges"][max((lock or 1) - 1, tracking - 1)]
    counted = list(range(first, ramp_edges[-1]))
    errors = measure.code_errors(codes_after([index + 1 for index in counted]), inputs_of(counted))
    worst, ramp_offset = measure.ramp_error(errors)
    ngspice.note("ramp errors: " + " ".join(f"{error - ramp_offset:+.2f}" for error in errors))

    above_codes = codes_after(above)
    ngspice.note(f"above range: codes {above_codes}")
    events = sum(1 for level in measure.sample(times, data["cng"], [edge(index) + SAMPLE_AFTER_EDGE for index in above[-4:]])
                 if level > vddd / 2)
    return {"lock_clocks": max(locks), "ramp_error_lsb": worst,
            "static_offset_lsb": offset, "ramp_offset_lsb": ramp_offset,
            "code_above_range": above_codes[-1], "events_above_range": events}


def ngspice_table(path):
    return ngspice.table(path, modulator.OUTPUTS[:7] + ["vin", "cng", "search"])


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"tran bench failed: {error}", file=sys.stderr)
        sys.exit(1)
