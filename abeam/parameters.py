"""Parameters of the real-number model, taken from block runs at the bench's own corner."""

import math
import re

from . import design, measure, modulator, ngspice

BOLTZMANN = 1.380649e-23

# Design values that the model carries as constants. PHI2 rises 4.3 to 7 ns after the edge
# (clock bench), and RDY is taken at the specification's 15 ns, as the logic sees Q only at
# the next edge.
UPDATE_DELAY_NS = 5.0
RDY_DELAY_NS = 15.0


# HOLD NODE
# memory.sp with the quantizer replaced by its input capacitance, and leakage.sp's window after
# it. Eighteen updates from 1.91 us: with VIN at 0.5 V the codes 72, 56, 56, 40, 56 and 56 give m
# and o_H for both step directions and G_D from 56 to 40. The carries from 31 to 32 and from 63
# to 64, with VIN midway, give the weights of bits 5 and 6. The codes 8, 32, 64 and 112 with VIN
# at their DAC levels, and 56 at 0.5 V, put the residue along the range on a parabola whose
# slope at VCM is G_S - G_D. VIN moves 9 ns before an edge, after the residue is read. An update
# after a large move of VIN is repeated, because memory is not linear in a residue of tens of mV.
# The clock then stops with the hold node tracking, VRES drifts for 16 clocks from 2.9 us, once
# the bias has stopped creeping, and a 4 mV step of VIN gives G_T.
FIRST = 1910e-9
T = design.CLOCK_PERIOD
HELD_VIN = 51.2
BOTTOM = 8
TOP = 112
CARRIES = (5, 6)

# VIN in LSB above VREFN, and the code, of each update
UPDATES = (tuple((HELD_VIN, code) for code in (72, 56, 56, 40, 56, 56)) + ((BOTTOM, BOTTOM),) * 2
           + sum((((2 ** bit - 0.5, 2 ** bit - 1),) * 2 + ((2 ** bit - 0.5, 2 ** bit), (2 ** bit, 2 ** bit))
                  for bit in CARRIES), ())
           + ((TOP, TOP),) * 2)
READ_AFTER = 40e-9
DRIFT = (2900e-9, 3700e-9)
STEP_AT = 3705e-9


def _ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def _steps(points):
    """PWL text of a source that holds each (time, level) until the next time, with 0.1 ns edges."""
    text = [f"0 {points[0][1]}"]
    for (time, level), (_, previous) in zip(points[1:], points):
        if level != previous:
            text += [f"{_ns(time)} {previous}", f"{_ns(time + 0.1e-9)} {level}"]
    return " ".join(text)


def hold_body():
    edges = [FIRST + index * T for index in range(len(UPDATES))]
    levels = [f"{design.VREFN + position * design.LSB:.7g}" for position, _ in UPDATES]
    vin = [(0.0, levels[0])] + [(edge - T + READ_AFTER + 1e-9, level) for edge, level in zip(edges[1:], levels[1:])]
    vin += [(STEP_AT, f"{float(levels[-1]) + 0.004:.7g}")]
    # Each code changes 0.3 ns after the edge that applies it, as the logic's register does.
    bits = []
    for bit in range(7):
        points = [(0.0, "{vddd}" if UPDATES[0][1] >> bit & 1 else "0")]
        points += [(edge + 0.3e-9, "{vddd}" if code >> bit & 1 else "0") for edge, (_, code) in zip(edges[1:], UPDATES[1:])]
        bits.append(f"VD{bit} d{bit}_source 0 pwl({_steps(points)})\nRD{bit} d{bit}_source d{bit} 50")
    reads = []
    for index, edge in enumerate(edges):
        reads.append(f"meas tran residue{index} find v(vres) at={_ns(edge + READ_AFTER)}")
        reads.append(f"meas tran vin{index} find v(vin) at={_ns(edge + READ_AFTER)}")
        if index:
            reads.append(f"meas tran before{index} find v(vres) at={_ns(edge - 1e-9)}")
    last = edges[-1] + READ_AFTER
    return f"""VDDA vdda 0 pwl(0 0 10n {{vdd}})
VDDD vddd 0 pwl(0 0 10n {{vddd}})
VCM vcm_source 0 pwl(0 0 10n {design.VCM})
RCM vcm_source vcm 50
VREFP vrefp_source 0 pwl(0 0 10n {design.VREFP})
RREFP vrefp_source vrefp 50
VREFN vrefn_source 0 pwl(0 0 10n {design.VREFN})
RREFN vrefn_source vrefn 50
VIN vin_source 0 pwl({_steps(vin)})
RIN vin_source vin 1k
VCLK clk_source 0 pulse(0 {{vddd}} {_ns(FIRST - 0.1e-9)} 0.2n 0.2n 24.8n 50n {len(UPDATES)})
RCLK clk_source clk 50
VEVT evt_source 0 {{vddd}}
REVT evt_source evt 50
{chr(10).join(bits)}
VTRIM1 gm_trim1 0 {{vddd}}
VTRIM0 gm_trim0 0 0
XDAC vin vcm vrefp vrefn vres d6 d5 d4 d3 d2 d1 d0 phi1 phi1e phi2 phi2e flip vddd 0 feedback_dac
XPRE vres vcm vqp vqn gm_trim1 gm_trim0 vbn vdda 0 preamplifier
XBIAS vbn vdda 0 bias
XCLOCK clk evt smp clkl phi1 phi1e phi2 phi2e flip vddd 0 clock_generator
CQP vqp 0 300f
CQN vqn 0 300f
CSMP smp 0 50f
CCLKL clkl 0 20f
VPROBE probe 0 pwl(0 0 1000n 0 1400n 0.4)
XPROBE probe 0 dac_unit64
{modulator.transient(STEP_AT + 40e-9, max_step=1e-9)}.control
save v(vres) v(vin) v(vcm) v(vrefp) v(vrefn) i(vprobe)
run
{chr(10).join(reads)}
meas tran vcm_held find v(vcm) at={_ns(last)}
meas tran vrefp_held find v(vrefp) at={_ns(last)}
meas tran vrefn_held find v(vrefn) at={_ns(last)}
meas tran drift_start find v(vres) at={_ns(DRIFT[0])}
meas tran drift_end find v(vres) at={_ns(DRIFT[1])}
meas tran before_step find v(vres) at={_ns(STEP_AT - 1e-9)}
meas tran after_step find v(vres) at={_ns(STEP_AT + 35e-9)}
meas tran vin_before find v(vin) at={_ns(STEP_AT - 1e-9)}
meas tran vin_after find v(vin) at={_ns(STEP_AT + 35e-9)}
meas tran unit_current avg i(vprobe) from=1100n to=1300n
.endc
"""


def directions(codes):
    """The direction of the last code step at each update, down before the first step."""
    found, up, previous = [], False, None
    for code in codes:
        if previous is not None and code != previous:
            up = code > previous
        found.append("up" if up else "down")
        previous = code
    return found


def parabola_fit(points):
    """Coefficients a, b and c of the least-squares parabola a + b x + c x^2 through (x, y) points."""
    if len({x for x, _ in points}) < 3:
        raise measure.MeasureError("a parabola needs points at three inputs or more")
    sums = [sum(x ** power for x, _ in points) for power in range(5)]
    right = [sum(y * x ** power for x, y in points) for power in range(3)]
    rows = [[sums[row + column] for column in range(3)] + [right[row]] for row in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(3):
            if row != column:
                share = rows[row][column] / rows[column][column]
                rows[row] = [value - share * lead for value, lead in zip(rows[row], rows[column])]
    return tuple(rows[index][3] / rows[index][index] for index in range(3))


def hold_names():
    count = len(UPDATES)
    return ([f"residue{index}" for index in range(count)] + [f"vin{index}" for index in range(count)]
            + [f"before{index}" for index in range(1, count)]
            + ["vcm_held", "vrefp_held", "vrefn_held", "drift_start", "drift_end",
               "before_step", "after_step", "vin_before", "vin_after", "unit_current"])


def hold_fit(value, weights):
    """G_S, G_D, G_T, m, o_H for both step directions, the carried bits' weights, the leakage and
    the hold capacitance.

    value holds the hold run's measurements by name, and weights the netlist's unit counts. o_H
    is the residue with VIN and the DAC level both at VCM, the reference of the charge equation.
    """
    count = len(UPDATES)
    codes = [code for _, code in UPDATES]
    vcm = value["vcm_held"]
    residue = [value[f"residue{index}"] - vcm for index in range(count)]
    old = [0.0] + [value[f"before{index}"] - vcm for index in range(1, count)]
    vin = [value[f"vin{index}"] - vcm for index in range(count)]
    lsb = (value["vrefp_held"] - value["vrefn_held"]) / design.CODES

    def dac(index, weights):
        return value["vrefn_held"] + lsb * sum(weight for bit, weight in enumerate(weights) if codes[index] >> bit & 1) - vcm

    tracking_gain = (value["after_step"] - value["before_step"]) / (value["vin_after"] - value["vin_before"])
    if not 0.1 < tracking_gain < 0.5:
        raise measure.MeasureError(f"G_T of {tracking_gain:.4f} is no hold-node gain")
    memory_down = measure.memory_fraction(residue[0], residue[1], residue[2])
    memory_up = measure.memory_fraction(residue[3], residue[4], residue[5])

    # Residues as after a step down, without memory
    steps = directions(codes)
    shift = (residue[5] - memory_up * old[5]) - (residue[2] - memory_down * old[2])
    settled = [level - (memory_up * before + shift if step == "up" else memory_down * before)
               for level, before, step in zip(residue, old, steps)]

    # G_D from 56 to 40 with VIN held
    dac_gain = -(settled[3] - settled[2]) / (dac(3, weights) - dac(2, weights))
    if not 0.1 < dac_gain < 0.5:
        raise measure.MeasureError(f"G_D of {dac_gain:.4f} is no hold-node gain")

    # Each carried bit weighs the bits below it and the step of the carry
    weights = [float(weight) for weight in weights]
    for number, bit in enumerate(CARRIES):
        below, above = 9 + 4 * number, 10 + 4 * number
        weights[bit] = sum(weights[:bit]) + (settled[below] - settled[above]) / (dac_gain * lsb)

    # o_H at VCM, G_S and its bow from the second update at each level
    chosen = [2, 5, 7] + [11 + 4 * number for number in range(len(CARRIES))] + [count - 1]
    offset, input_gain, bow = parabola_fit([(vin[index], settled[index] + dac_gain * dac(index, weights)) for index in chosen])
    if not 0.1 < input_gain < 0.5:
        raise measure.MeasureError(f"G_S of {input_gain:.4f} is no hold-node gain")

    capacitance = 2 * abs(value["unit_current"]) / 1e6 / tracking_gain
    leakage = capacitance * (value["drift_end"] - value["drift_start"]) / (DRIFT[1] - DRIFT[0])
    return {"input_gain": input_gain, "input_bow": bow, "dac_gain": dac_gain, "hold_gain": tracking_gain, "weights": weights,
            "memory": (memory_down + memory_up) / 2, "memory_down": memory_down, "memory_up": memory_up,
            "offset_down": offset, "offset_up": offset + shift, "leakage": leakage, "hold_capacitance": capacitance}


def hold_node(folder, settings, weights):
    text = ngspice.run("hold", hold_body(), folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    return hold_fit(ngspice.measured(text, hold_names()), weights)


# PRE-AMPLIFIER
# AC and .noise at the chosen trim code with the extracted quantizer as load. KLU breaks .noise,
# so the run selects the sparse solver.
def preamplifier_body(code):
    levels = ["{vddd}" if code & 2 else "0", "{vddd}" if code & 1 else "0"]
    return f"""VDDA vdda 0 {{vdd}}
VDDD vddd 0 {{vddd}}
VCM_SOURCE vcm_source 0 {design.VCM}
RCM vcm_source vcm 50
VREFP_SOURCE vrefp_source 0 {design.VREFP}
RREFP vrefp_source vrefp 50
VREFN_SOURCE vrefn_source 0 {design.VREFN}
RREFN vrefn_source vrefn 50
VRES_SOURCE vres 0 dc {design.VCM} ac 1
VSMP smp 0 {{vddd}}
VTRIM1 gm_trim1 0 {levels[0]}
VTRIM0 gm_trim0 0 {levels[1]}
XBIAS vbn vdda 0 bias
XPRE vres vcm vqp vqn gm_trim1 gm_trim0 vbn vdda 0 preamplifier
XQUANT vqp vqn smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f
CRDY rdy 0 5f
.control
option sparse
ac dec 40 10k 10g
let gain = mag(v(vqp)-v(vqn))
let phase = cph(v(vqp)-v(vqn))
meas ac gain_low find gain at=100e3
meas ac phase_a find phase at=0.9e6
meas ac phase_b find phase at=1.1e6
let half = gain_low/sqrt(2)
meas ac bandwidth when gain=half fall=1
noise v(vqp,vqn) VRES_SOURCE dec 20 10k 20g 1
setplot noise2
print all
.endc
"""


def two_poles(group_delay, bandwidth):
    """Time constants of two real poles with the low-frequency group delay and -3 dB bandwidth given.

    a + b is the group delay and (1 + w^2 a^2)(1 + w^2 b^2) = 2 at the bandwidth, so a b is a
    root of w^4 p^2 - 2 w^2 p + (w^2 S^2 - 1) = 0. Where no pair of real poles fits, the two
    poles are taken equal.
    """
    if not (group_delay > 0 and bandwidth > 0):
        raise measure.MeasureError(f"a group delay of {group_delay} s and a bandwidth of {bandwidth} Hz give no poles")
    omega = 2 * math.pi * bandwidth
    total = group_delay
    root = 2 - (omega * total) ** 2
    if root < 0:
        return total / 2, total / 2
    product = (1 - math.sqrt(root)) / omega ** 2
    spread = total ** 2 - 4 * product
    if product <= 0 or spread < 0:
        return total / 2, total / 2
    first = (total + math.sqrt(spread)) / 2
    return first, total - first


def preamplifier(folder, settings, code):
    text = ngspice.run("preamplifier", preamplifier_body(code), folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    value = ngspice.measured(text, ["gain_low", "phase_a", "phase_b", "bandwidth"])
    delay = -(value["phase_b"] - value["phase_a"]) / (2 * math.pi * 0.2e6)
    first, second = two_poles(delay, value["bandwidth"])
    total = ngspice.measured(text, ["onoise_total"])["onoise_total"]
    resistors = [float(match[1]) for match in re.finditer(r"(?m)^onoise_total_n\.xpre\.xr\d+\.nr1\s*=\s*(\S+)", text)]
    if len(resistors) < 4:
        raise measure.MeasureError(f".noise listed {len(resistors)} of the pre-amplifier's four load resistors")
    if min(resistors) <= 0:
        raise measure.MeasureError("a poly load resistor of the pre-amplifier makes no noise in .noise")
    return {"gain_ac": value["gain_low"], "group_delay": delay, "bandwidth": value["bandwidth"],
            "first_pole": first, "second_pole": second, "preamp_noise": total,
            "resistor_noise_share": sum(value ** 2 for value in resistors) / total ** 2}


# QUANTIZER
# The extracted quantizer alone bisects its thresholds inside one deck. Each pass converts one
# input per threshold, at the middle of that threshold's interval, and keeps the half on which the
# code changes, judged by whether the code reached the threshold's upper code so that a gross code
# cannot turn the search. The rdy bench gives every code right at whole-LSB_q inputs, so each
# threshold starts within half an LSB_q of its ideal place, and five passes leave 1/32 LSB_q.
THRESHOLDS = (1, 4, 8, 9, 12, 15)
SPAN = 0.5
PASSES = 5

# The half-step midpoint charges from zero with a time constant near 30 ns, so the first four
# conversions of each pass are left out.
QUANTIZER_SETTLE = 200e-9


def ideal_threshold(code):
    """Input in LSB_q at which the mid-tread quantizer steps from code - 1 to code."""
    return code - 8.5


def sampling(count):
    """SMP as PWL points: high from 1 ns through the settling time, then a 20 MHz train of count conversions.

    SMP stays high while the midpoint charges, so no conversion is simulated there.
    """
    points = ["0 0", "1n 0", "1.2n {vddd}"]
    settled = int(round(QUANTIZER_SETTLE / 50e-9))
    for period in range(settled, settled + count + 1):
        start = 50e-9 * period
        points += [f"{_ns(start + 25e-9)} {{vddd}}", f"{_ns(start + 25.2e-9)} 0",
                   f"{_ns(start + 51e-9)} 0", f"{_ns(start + 51.2e-9)} {{vddd}}"]
    return " ".join(points)


def quantizer_body(vddd):
    count = len(THRESHOLDS)
    half = design.LSB / 2
    # Half the difference on each side, held from 1 ns after a conversion's SMP rise to 1 ns
    # before the next, the first input also through the conversions of the settling time.
    points = [f"0 {{level{THRESHOLDS[0]}*{half:.8g}}}"]
    for index, code in enumerate(THRESHOLDS):
        start = QUANTIZER_SETTLE + 52e-9 + 50e-9 * index
        points += [f"{_ns(start)} {{level{code}*{half:.8g}}}", f"{_ns(start + 49e-9)} {{level{code}*{half:.8g}}}"]
    # The interval's ends are control variables, since a vector made with let belongs to the plot of
    # one run and is gone in the next.
    bisection = [f"set low{code} = {ideal_threshold(code) - SPAN:.6g}\nset high{code} = {ideal_threshold(code) + SPAN:.6g}"
                 for code in THRESHOLDS]
    for number in range(1, PASSES + 1):
        for code in THRESHOLDS:
            middle = f"middle{code}_{number}"
            bisection.append(f"let middle = ($low{code} + $high{code}) / 2\nset {middle} = \"$&middle\"\n"
                             f"alterparam level{code} = ${middle}\necho {middle} = ${middle}")
        bisection.append("reset\nrun")
        for index, code in enumerate(THRESHOLDS):
            at = _ns(QUANTIZER_SETTLE + 50e-9 * (index + 2) - 2e-9)
            names = [f"bit{bit}_{code}_{number}" for bit in (3, 2, 1, 0)]
            # A failed meas keeps the value that it had, so each starts from an impossible level.
            bisection += [f"let {name} = -1\nmeas tran {name} find v(q{name[3]}) at={at}" for name in names]
            bisection.append("let code = " + " + ".join(
                f"{weight} * ({name} gt {vddd / 2:.6g})" for weight, name in zip((8, 4, 2, 1), names)))
            bisection.append(f"if code ge {code}\nset high{code} = $middle{code}_{number}\n"
                             f"else\nset low{code} = $middle{code}_{number}\nend")
    parameters = " ".join(f"level{code}={ideal_threshold(code):.6g}" for code in THRESHOLDS)
    return f""".param {parameters}
VDDA vdda 0 pwl(0 0 1n {{vdd}})
VDDD vddd 0 pwl(0 0 1n {{vddd}})
VREFP_SOURCE refp_source 0 pwl(0 0 1n {design.VREFP})
RREFP refp_source vrefp 50
VREFN_SOURCE refn_source 0 pwl(0 0 1n {design.VREFN})
RREFN refn_source vrefn 50
VSMP smp_source 0 pwl({sampling(count)})
RSMP smp_source smp 50
VCOMMON common 0 pwl(0 0 1n {{vdd-0.25}})
VHALF_P vqp_source common pwl({" ".join(points)})
VHALF_N common vqn_source pwl({" ".join(points)})
RSOURCE_P vqp_source vqp 6k
RSOURCE_N vqn_source vqn 6k
XQUANT vqp vqn smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f
CRDY rdy 0 5f
.tran 1n {_ns(QUANTIZER_SETTLE + 50e-9 * (count + 1) + 2e-9)} uic
.control
save v(q3) v(q2) v(q1) v(q0)
{chr(10).join(bisection)}
.endc
"""


def bisection_trials(text, high):
    """Input and code of every conversion of the bisection, by threshold, from the deck's log."""
    trials = {}
    for code in THRESHOLDS:
        trials[code] = []
        for number in range(1, PASSES + 1):
            names = [f"bit{bit}_{code}_{number}" for bit in (3, 2, 1, 0)]
            value = ngspice.measured(text, names + [f"middle{code}_{number}"])
            levels = [value[name] for name in names]
            if min(levels) < -0.5:
                raise measure.MeasureError(f"a bit of the conversion about threshold {code} in pass {number} was not read")
            trials[code].append((value[f"middle{code}_{number}"], measure.decode(levels, high)))
    return trials


def bisected(trials, span=SPAN, passes=PASSES):
    """Each threshold in LSB_q, midway between the highest input below it and the lowest above.

    trials maps a threshold's upper code to the (input, code) pairs of its bisection in order.
    The inputs must be the bisection's own, so a garbled record, or a code that would have sent
    the search the other way, is refused.
    """
    found = {}
    for upper, pairs in trials.items():
        low, high = ideal_threshold(upper) - span, ideal_threshold(upper) + span
        if len(pairs) != passes:
            raise measure.MeasureError(f"threshold {upper} has {len(pairs)} conversions, not {passes}")
        for level, code in pairs:
            middle = (low + high) / 2
            if abs(level - middle) > 1e-4:
                raise measure.MeasureError(f"threshold {upper}: the input {level:.5g} is not the bisection's {middle:.5g}")
            if code >= upper:
                high = middle
            else:
                low = middle
        below = [level for level, code in pairs if code < upper]
        above = [level for level, code in pairs if code >= upper]
        if not below or not above:
            raise measure.MeasureError(f"the threshold to code {upper} lies more than {span} LSB_q from {ideal_threshold(upper)}")
        found[upper] = (max(below) + min(above)) / 2
    return found


def quantizer(folder, settings):
    high = float(settings["SIGNOFF_VDDD"])
    text = ngspice.run("quantizer", quantizer_body(high), folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    found = bisected(bisection_trials(text, high))
    return {"alpha": 14 / (found[15] - found[1]), "latch_offset": (found[8] + found[9]) / 2 * design.LSB,
            "measured": found, "thresholds": spread_thresholds(found)}


def spread_thresholds(found):
    """All fifteen thresholds in LSB_q, on straight lines between the measured ones."""
    known = sorted(found)
    if known[0] != 1 or known[-1] != 15:
        raise measure.MeasureError(f"thresholds {known} do not span codes 1 to 15")
    spread = {}
    for k in range(1, 16):
        low = max(code for code in known if code <= k)
        high = min(code for code in known if code >= k)
        share = 0.0 if high == low else (k - low) / (high - low)
        spread[k] = found[low] + (found[high] - found[low]) * share
    return spread


# FEEDBACK DAC
UNIT = re.compile(r"(?im)^\s*\.subckt\s+dac_unit(\d+)\b")


def dac_weights(netlist):
    """Unit counts on the bottom plates BOT0 to BOT6 of feedback_dac, read from the netlist.

    The counts are taken as they stand, so a bank of the wrong size reaches the model.
    """
    text = open(netlist).read()
    sizes = {int(size) for size in UNIT.findall(text)}
    body = re.search(r"(?ims)^\s*\.subckt\s+feedback_dac\b(.*?)^\s*\.ends", text)
    if not body or not sizes:
        raise measure.MeasureError(f"{netlist} holds no feedback_dac built of dac_unit banks")
    weights = [0] * 7
    for line in body[1].split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].upper().startswith("X") and words[3].lower().startswith("dac_unit"):
            match = re.fullmatch(r"(?i)bot(\d)", words[2])
            if match:
                weights[int(match[1])] += int(words[3][8:])
    if min(weights) < 1:
        raise measure.MeasureError(f"a bit of the DAC holds no unit ({weights}), so the netlist is not read right")
    return weights


def kt_over_c(capacitance, celsius):
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


# ALL PARAMETERS
def collect(folder, settings, code=None, trim=None):
    """Every parameter of the model at the corner, and notes on how they were found.

    trim is what modulator.trim_search returned, with its details, when the bench has run it
    already; otherwise the search runs here. code overrides the trim code that it chose.
    """
    if trim is None:
        details = {}
        chosen, total, gains = modulator.trim_search(folder, settings, details)
    else:
        chosen, total, gains, details = trim
    code = chosen if code is None else code
    if code not in gains or code not in details:
        raise measure.MeasureError(f"the trim search gave nothing at code {code}")
    weights = dac_weights(settings["SIGNOFF_NETLIST"])
    hold = hold_node(folder, settings, weights)
    amplifier = preamplifier(folder, settings, code)
    converter = quantizer(folder, settings)
    gain = gains[code][1]
    parameters = {
        "vcm": design.VCM, "vrefp": design.VREFP, "vrefn": design.VREFN,
        "input_gain": hold["input_gain"], "input_bow": hold["input_bow"], "dac_gain": hold["dac_gain"],
        "hold_gain": hold["hold_gain"],
        "memory": hold["memory"], "offset_down": hold["offset_down"], "offset_up": hold["offset_up"],
        "leakage": hold["leakage"], "hold_capacitance": hold["hold_capacitance"],
        "hold_noise": kt_over_c(hold["hold_capacitance"], float(settings["SIGNOFF_TEMP"])),
        "preamp_gain": gain, "first_pole": amplifier["first_pole"], "second_pole": amplifier["second_pole"],
        "preamp_offset": details[code]["offset"], "preamp_noise": amplifier["preamp_noise"],
        "rdy_delay": RDY_DELAY_NS, "update_delay": UPDATE_DELAY_NS, "seed": 1,
    }
    for bit, weight in enumerate(hold["weights"]):
        parameters[f"weight{bit}"] = weight
    for k, threshold in converter["thresholds"].items():
        parameters[f"threshold{k}"] = threshold
    notes = {"trim_code": code, "loop_gain": total, "gain_ac": amplifier["gain_ac"],
             "group_delay": amplifier["group_delay"], "bandwidth": amplifier["bandwidth"],
             "input_gain": hold["input_gain"], "input_bow": hold["input_bow"], "dac_gain": hold["dac_gain"],
             "tracking_gain": hold["hold_gain"],
             "memory_down": hold["memory_down"], "memory_up": hold["memory_up"],
             "offset_down": hold["offset_down"], "offset_up": hold["offset_up"],
             "resistor_noise_share": amplifier["resistor_noise_share"], "alpha": converter["alpha"],
             "latch_offset": converter["latch_offset"]}
    for k, threshold in converter["measured"].items():
        notes[f"threshold{k}"] = threshold
    return parameters, notes


def write(path, parameters):
    """The parameter file that the model reads by name."""
    with open(path, "w") as file:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise measure.MeasureError(f"the model's {name} is {value}")
            file.write(f"{name} {value:.9g}\n")
