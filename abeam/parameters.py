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
# it: six updates to 72, 56, 56, 40, 56 and 56 from 2.51 us, the clock then stops with the hold
# node tracking, VRES drifts for 16 clocks from 2.9 us, and a 4 mV step of VIN gives G_S.
FIRST = 2510e-9
T = design.CLOCK_PERIOD
DRIFT = (2900e-9, 3700e-9)
STEP_AT = 3705e-9


def _ns(seconds):
    return f"{seconds * 1e9:.4f}n"


def hold_body():
    change = [FIRST + index * T + 0.3e-9 for index in range(6)]
    residues = "\n".join(f"meas tran residue{index + 1} find v(vres) at={_ns(FIRST + index * T + 45e-9)}" for index in range(6))
    return f"""VDDA vdda 0 pwl(0 0 10n {{vdd}})
VDDD vddd 0 pwl(0 0 10n {{vddd}})
VCM vcm_source 0 pwl(0 0 10n {design.VCM})
RCM vcm_source vcm 50
VREFP vrefp_source 0 pwl(0 0 10n {design.VREFP})
RREFP vrefp_source vrefp 50
VREFN vrefn_source 0 pwl(0 0 10n {design.VREFN})
RREFN vrefn_source vrefn 50
VIN vin_source 0 pwl(0 0.5 {_ns(STEP_AT)} 0.5 {_ns(STEP_AT + 1e-9)} 0.504)
RIN vin_source vin 1k
VCLK clk_source 0 pulse(0 {{vddd}} {_ns(FIRST - 0.1e-9)} 0.2n 0.2n 24.8n 50n 6)
RCLK clk_source clk 50
VEVT evt_source 0 {{vddd}}
REVT evt_source evt 50
VD6 d6_source 0 pwl(0 {{vddd}} {_ns(change[1])} {{vddd}} {_ns(change[1] + 0.1e-9)} 0)
VD5 d5_source 0 pwl(0 0 {_ns(change[1])} 0 {_ns(change[1] + 0.1e-9)} {{vddd}})
VD4 d4_source 0 pwl(0 0 {_ns(change[1])} 0 {_ns(change[1] + 0.1e-9)} {{vddd}} {_ns(change[3])} {{vddd}} {_ns(change[3] + 0.1e-9)} 0 {_ns(change[4])} 0 {_ns(change[4] + 0.1e-9)} {{vddd}})
VD3 d3_source 0 {{vddd}}
RD6 d6_source d6 50
RD5 d5_source d5 50
RD4 d4_source d4 50
RD3 d3_source d3 50
VD2 d2 0 0
VD1 d1 0 0
VD0 d0 0 0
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
{residues}
meas tran vcm_held find v(vcm) at={_ns(FIRST + 5 * T + 45e-9)}
meas tran vin_held find v(vin) at={_ns(FIRST + 5 * T + 45e-9)}
meas tran vrefp_held find v(vrefp) at={_ns(FIRST + 5 * T + 45e-9)}
meas tran vrefn_held find v(vrefn) at={_ns(FIRST + 5 * T + 45e-9)}
meas tran drift_start find v(vres) at={_ns(DRIFT[0])}
meas tran drift_end find v(vres) at={_ns(DRIFT[1])}
meas tran before_step find v(vres) at={_ns(STEP_AT - 1e-9)}
meas tran after_step find v(vres) at={_ns(STEP_AT + 35e-9)}
meas tran vin_before find v(vin) at={_ns(STEP_AT - 1e-9)}
meas tran vin_after find v(vin) at={_ns(STEP_AT + 35e-9)}
meas tran unit_current avg i(vprobe) from=1100n to=1300n
.endc
"""


def hold_node(folder, settings, weights):
    """G_S, m and o_H for both step directions, the leakage and the hold capacitance.

    o_H is taken against the DAC level of code 56 from the netlist's unit counts.
    """
    text = ngspice.run("hold", hold_body(), folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    names = [f"residue{index}" for index in range(1, 7)] + [
        "vcm_held", "vin_held", "vrefp_held", "vrefn_held", "drift_start", "drift_end",
        "before_step", "after_step", "vin_before", "vin_after", "unit_current"]
    value = ngspice.measured(text, names)
    residue = [value[f"residue{index}"] for index in range(1, 7)]
    hold_gain = (value["after_step"] - value["before_step"]) / (value["vin_after"] - value["vin_before"])
    if not 0.1 < hold_gain < 0.5:
        raise measure.MeasureError(f"G_S of {hold_gain:.4f} is no hold-node gain")
    lsb = (value["vrefp_held"] - value["vrefn_held"]) / design.CODES
    level = sum(weight for bit, weight in enumerate(weights) if 56 >> bit & 1)
    ideal = hold_gain * (value["vin_held"] - value["vrefn_held"] - level * lsb)
    memory_down = measure.memory_fraction(residue[0], residue[1], residue[2])
    memory_up = measure.memory_fraction(residue[3], residue[4], residue[5])
    offset_down = residue[2] - value["vcm_held"] - ideal - memory_down * (residue[1] - value["vcm_held"])
    offset_up = residue[5] - value["vcm_held"] - ideal - memory_up * (residue[4] - value["vcm_held"])
    capacitance = 2 * abs(value["unit_current"]) / 1e6 / hold_gain
    leakage = capacitance * (value["drift_end"] - value["drift_start"]) / (DRIFT[1] - DRIFT[0])
    return {"hold_gain": hold_gain, "memory": (memory_down + memory_up) / 2, "memory_down": memory_down,
            "memory_up": memory_up, "offset_down": offset_down, "offset_up": offset_up,
            "leakage": leakage, "hold_capacitance": capacitance}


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
# The extracted quantizer alone converts four inputs about each of the thresholds between codes
# 0 and 1, 7 and 8, 8 and 9, and 14 and 15. Each threshold lies midway between the highest input
# below it and the lowest above, within 0.125 LSB_q. The thresholds between are spaced evenly on
# each side of code 8, and alpha and the offset are read from the four.
THRESHOLDS = (1, 8, 9, 15)
PROBES = (-0.375, -0.125, 0.125, 0.375)


def quantizer_inputs():
    return [(threshold, (threshold - 8.5) + probe) for threshold in THRESHOLDS for probe in PROBES]


def quantizer_body():
    inputs = quantizer_inputs()
    # Half the difference on each side, held from 1 ns after a conversion's SMP rise to 1 ns
    # before the next, the first input also through the first conversion.
    points = [f"0 {inputs[0][1] * design.LSB / 2:.6g}"]
    for index, (_, level) in enumerate(inputs):
        start = 52e-9 + 50e-9 * index
        points.append(f"{_ns(start)} {level * design.LSB / 2:.6g}")
        points.append(f"{_ns(start + 49e-9)} {level * design.LSB / 2:.6g}")
    half = " ".join(points)
    reads = "\n".join(f"meas tran bit{bit}_{index} find v(q{bit}) at={_ns(50e-9 * (index + 2) - 2e-9)}"
                      for index in range(len(inputs)) for bit in range(4))
    return f"""VDDA vdda 0 pwl(0 0 1n {{vdd}})
VDDD vddd 0 pwl(0 0 1n {{vddd}})
VREFP_SOURCE refp_source 0 pwl(0 0 1n {design.VREFP})
RREFP refp_source vrefp 50
VREFN_SOURCE refn_source 0 pwl(0 0 1n {design.VREFN})
RREFN refn_source vrefn 50
VSMP smp_source 0 pulse(0 {{vddd}} 1n 0.2n 0.2n 23.8n 50n)
RSMP smp_source smp 50
VCOMMON common 0 pwl(0 0 1n {{vdd-0.25}})
VHALF_P vqp_source common pwl({half})
VHALF_N common vqn_source pwl({half})
RSOURCE_P vqp_source vqp 6k
RSOURCE_N vqn_source vqn 6k
XQUANT vqp vqn smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f
CRDY rdy 0 5f
.tran 1n {_ns(50e-9 * (len(inputs) + 1) + 2e-9)} uic
.control
save v(q3) v(q2) v(q1) v(q0)
run
{reads}
.endc
"""


def thresholds_from(codes):
    """Threshold positions in LSB_q from the codes of quantizer_inputs(), in the same order."""
    inputs = quantizer_inputs()
    if len(codes) != len(inputs):
        raise measure.MeasureError(f"{len(codes)} codes for {len(inputs)} inputs")
    found = {}
    for threshold in THRESHOLDS:
        pairs = [(level, code) for (which, level), code in zip(inputs, codes) if which == threshold]
        below = [level for level, code in pairs if code < threshold]
        above = [level for level, code in pairs if code >= threshold]
        if not below or not above or max(below) > min(above):
            raise measure.MeasureError(f"the threshold to code {threshold} lies outside its probes (codes {[code for _, code in pairs]})")
        found[threshold] = (max(below) + min(above)) / 2
    return found


def quantizer(folder, settings):
    text = ngspice.run("quantizer", quantizer_body(), folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    count = len(quantizer_inputs())
    value = ngspice.measured(text, [f"bit{bit}_{index}" for index in range(count) for bit in range(4)])
    high = float(settings["SIGNOFF_VDDD"])
    codes = [measure.decode([value[f"bit{bit}_{index}"] for bit in (3, 2, 1, 0)], high) for index in range(count)]
    found = thresholds_from(codes)
    return {"alpha": 14 / (found[15] - found[1]), "latch_offset": (found[8] + found[9]) / 2 * design.LSB,
            "thresholds": spread_thresholds(found)}


def spread_thresholds(found):
    """All fifteen thresholds in LSB_q, straight lines from 1 to 8 and from 9 to 15."""
    spread = {}
    for k in range(1, 16):
        low, high = (1, 8) if k <= 8 else (9, 15)
        spread[k] = found[low] + (found[high] - found[low]) * (k - low) / (high - low)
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
def collect(folder, settings, code=None):
    """Every parameter of the model at the corner, with the trim code chosen by the trim search."""
    details = {}
    chosen, total, gains = modulator.trim_search(folder, settings, details)
    code = chosen if code is None else code
    weights = dac_weights(settings["SIGNOFF_NETLIST"])
    hold = hold_node(folder, settings, weights)
    amplifier = preamplifier(folder, settings, code)
    converter = quantizer(folder, settings)
    gain = gains[code][1]
    parameters = {
        "vcm": design.VCM, "vrefp": design.VREFP, "vrefn": design.VREFN,
        "hold_gain": hold["hold_gain"], "memory": hold["memory"],
        "offset_down": hold["offset_down"], "offset_up": hold["offset_up"],
        "leakage": hold["leakage"], "hold_capacitance": hold["hold_capacitance"],
        "hold_noise": kt_over_c(hold["hold_capacitance"], float(settings["SIGNOFF_TEMP"])),
        "preamp_gain": gain, "first_pole": amplifier["first_pole"], "second_pole": amplifier["second_pole"],
        "preamp_offset": details[code]["offset"], "preamp_noise": amplifier["preamp_noise"],
        "rdy_delay": RDY_DELAY_NS, "update_delay": UPDATE_DELAY_NS, "seed": 1,
    }
    for bit, weight in enumerate(weights):
        parameters[f"weight{bit}"] = float(weight)
    for k, threshold in converter["thresholds"].items():
        parameters[f"threshold{k}"] = threshold
    notes = {"trim_code": code, "loop_gain": total, "gain_ac": amplifier["gain_ac"],
             "group_delay": amplifier["group_delay"], "bandwidth": amplifier["bandwidth"],
             "memory_down": hold["memory_down"], "memory_up": hold["memory_up"],
             "resistor_noise_share": amplifier["resistor_noise_share"], "alpha": converter["alpha"],
             "latch_offset": converter["latch_offset"]}
    return parameters, notes


def write(path, parameters):
    """The parameter file that the model reads by name."""
    with open(path, "w") as file:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise measure.MeasureError(f"the model's {name} is {value}")
            file.write(f"{name} {value:.9g}\n")
