"""Bench fixture of the whole modulator, and the trim search that every modulator bench runs first."""

from . import design, measure, ngspice

# ngspice cuts trtol to 1 once XSPICE devices are present. xtrtol = 3 takes fewer time points;
# at 5 it stopped with a timestep too small at ff, and in a close StrongARM decision at tt, and
# at 7 it stopped with the double-tail latch too.
XTRTOL = 3

# Quiet stretches of a clock and the power-up take steps up to 2 ns, where 0.2 ns cost a
# quarter of the run. The steps through the latch decisions are set by the truncation error.
MAX_STEP = 2e-9


def transient(stop, step=0.2e-9, max_step=MAX_STEP):
    """The .tran line, started from zero without an operating point."""
    return f".tran {step:.3g} {stop:.6g} 0 {max_step:.3g} uic\n"


def run(saves, reltol=None):
    """Opens the control section and runs, keeping only the vectors named.

    reltol, where given, replaces the configuration's 1e-4 for this run alone.
    """
    option = f"option reltol={reltol:g}\n" if reltol is not None else ""
    return f".control\nset xtrtol={XTRTOL}\n{option}save {' '.join(saves)}\nrun\n"


OUTPUTS = ["d_out6", "d_out5", "d_out4", "d_out3", "d_out2", "d_out1", "d_out0", "cng", "ud", "delta2", "delta1", "delta0", "search"]


# POWER-UP
# Every modulator bench starts from zero with the supplies and references ramping in 10 ns, and
# skips the operating point. The hold node and the quantizer's top plates have no DC path, and the
# operating point of the whole modulator was found or lost by chance. The bias settles within
# 1.3 us, so the clock's first rising edge comes at 2 us.
POWER_UP = 2e-6
RAMP = 10e-9


def clock_edges(count, start=POWER_UP + 10e-9):
    """PWL points of a 20 MHz clock with 0.2 ns edges and its first rising edge at start.

    The clock is high through the power-up and falls half a period before start, so the quantizer
    samples while the supplies and the bias settle and makes one conversion before the first edge.
    """
    high = "{vddd}"
    settled = 2 * RAMP
    last_fall = start - design.CLOCK_PERIOD + design.CLOCK_HIGH
    points = [(0.0, 0.0), (settled - 0.1e-9, 0.0), (settled + 0.1e-9, high),
              (last_fall - 0.1e-9, high), (last_fall + 0.1e-9, 0.0)]
    for index in range(count):
        rise = start + index * design.CLOCK_PERIOD
        fall = rise + design.CLOCK_HIGH
        points += [(rise - 0.1e-9, 0.0), (rise + 0.1e-9, high), (fall - 0.1e-9, high), (fall + 0.1e-9, 0.0)]
    return points


def source_text(points):
    """A PWL source from (time, value) pairs; a value may be a parameter expression in braces."""
    return "pwl(" + " ".join(f"{time:.6g} {value}" if isinstance(value, str) else f"{time:.6g} {value:.6g}"
                             for time, value in points) + ")"


def reset_start():
    """RST_N starts high and falls at 1 ns, so the logic's asynchronous reset sees an edge."""
    return [(0.0, "{vddd}"), (1e-9, "{vddd}"), (1.2e-9, 0.0)]


def ramp(level):
    return f"pwl(0 0 {RAMP:.6g} {level})"


def fixture(vin, clock, reset, trim, ripple=None):
    """Sources with real impedances and edges around the top level.

    vin, clock and reset are PWL texts; trim is the code 0 to 3, or a pair of PWL texts for
    GM_TRIM1 and GM_TRIM0; ripple is a source text added in series with VDDA.
    """
    if isinstance(trim, int):
        levels = ["{vddd}" if trim & 2 else "0", "{vddd}" if trim & 1 else "0"]
    else:
        levels = list(trim)
    loads = "\n".join(f"CLOAD_{name} {name} 0 5f" for name in OUTPUTS)
    supply = f"VDDA_SOURCE vdda_quiet 0 {ramp('{vdd}')}\nVDDA_RIPPLE vdda vdda_quiet {ripple}" if ripple else f"VDDA_SOURCE vdda 0 {ramp('{vdd}')}"
    return f"""{supply}
VDDD_SOURCE vddd 0 {ramp('{vddd}')}
VCM_SOURCE vcm_source 0 {ramp(design.VCM)}
RCM vcm_source vcm 50
VREFP_SOURCE vrefp_source 0 {ramp(design.VREFP)}
RREFP vrefp_source vrefp 50
VREFN_SOURCE vrefn_source 0 {ramp(design.VREFN)}
RREFN vrefn_source vrefn 50
VIN_SOURCE vin_source 0 {vin}
RIN vin_source vin 1k
VCLK_SOURCE clk_source 0 {clock}
RCLK clk_source clk 50
VRST_SOURCE rst_source 0 {reset}
RRST rst_source rst_n 50
VTRIM1_SOURCE trim1_source 0 {levels[0]}
RTRIM1 trim1_source gm_trim1 50
VTRIM0_SOURCE trim0_source 0 {levels[1]}
RTRIM0 trim0_source gm_trim0 50
{loads}
XDUT vin vcm vrefp vrefn vdda vddd 0 clk rst_n gm_trim1 gm_trim0 {' '.join(OUTPUTS)} abeam_delta
"""


# The search's transient runs at reltol 5e-4, in about half the CPU time of 1e-4. G_total moved
# by 0.09 % at tt and not at all at ss_cold against 1e-4, with the same code chosen.
TRIM_RELTOL = 5e-4
TRIM_START = POWER_UP + 200e-9
TRIM_STEP = 2 * design.LSB
TRIM_HALF = 100e-9


def trim_search(folder, settings, details=None):
    """Measures G_S and G_A at each trim code on the whole modulator, and picks the code.

    The reset holds the code at 64 and the clock stops high after three updates, so the hold
    node tracks VIN through the DAC while the quantizer samples. VIN then steps by 2 LSB about
    the DAC level at each code in turn. A details dictionary, where given, receives each
    code's pre-amplifier output offset, VQP - VQN less G_A times VRES - VCM.
    """
    vin, trim1, trim0 = [(0.0, design.VCM)], [(0.0, 0.0)], [(0.0, 0.0)]
    samples = []
    for code in design.TRIM_CODES:
        start = TRIM_START + code * 2 * TRIM_HALF
        low, high = design.VCM - TRIM_STEP / 2, design.VCM + TRIM_STEP / 2
        vin += [(start, vin[-1][1]), (start + 1e-9, low), (start + TRIM_HALF, low), (start + TRIM_HALF + 1e-9, high)]
        level = "{vddd}"
        trim1 += [(start - 20e-9, trim1[-1][1]), (start - 19e-9, level if code & 2 else 0.0)]
        trim0 += [(start - 20e-9, trim0[-1][1]), (start - 19e-9, level if code & 1 else 0.0)]
        samples.append((code, start + TRIM_HALF - 10e-9, start + 2 * TRIM_HALF - 10e-9))
    stop = TRIM_START + len(design.TRIM_CODES) * 2 * TRIM_HALF
    clock = clock_edges(3)
    clock.append((clock[-1][0] + 5e-9, 0.0))
    clock += [(clock[-1][0] + 10e-9, 0.0), (clock[-1][0] + 10.2e-9, "{vddd}")]
    measures = []
    for code, low_at, high_at in samples:
        for tag, at in (("low", low_at), ("high", high_at)):
            for node in ("vin", "res", "q"):
                measures.append(f"meas tran {node}_{tag}{code} find {node} at={at:.6g}")
    body = (ngspice.top_level(folder) + fixture(source_text(vin), source_text(clock), source_text(reset_start()), (source_text(trim1), source_text(trim0)))
            + transient(stop) + run(["v(vin)", "v(xdut.vres)", "v(vcm)", "v(xdut.vqp)", "v(xdut.vqn)"], TRIM_RELTOL) + "let vin = v(vin)\nlet res = v(xdut.vres) - v(vcm)\nlet q = v(xdut.vqp) - v(xdut.vqn)\n"
            + "\n".join(measures) + "\n.endc\n")
    text = ngspice.run("trim", body, folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    gains = {}
    for code, _, _ in samples:
        names = [f"{node}_{tag}{code}" for node in ("vin", "res", "q") for tag in ("low", "high")]
        values = ngspice.measured(text, names)
        step_in = values[f"vin_high{code}"] - values[f"vin_low{code}"]
        step_res = values[f"res_high{code}"] - values[f"res_low{code}"]
        step_q = values[f"q_high{code}"] - values[f"q_low{code}"]
        if step_in <= 0 or step_res == 0:
            raise measure.MeasureError(f"trim code {code}: the input step gave no residue step")
        gains[code] = (step_res / step_in, step_q / step_res)
        if details is not None:
            middle_q = (values[f"q_high{code}"] + values[f"q_low{code}"]) / 2
            middle_res = (values[f"res_high{code}"] + values[f"res_low{code}"]) / 2
            details[code] = {"offset": middle_q - gains[code][1] * middle_res}
    code, total = measure.choose_trim(gains)
    return code, total, gains
