"""Pre-amplifier gain at the trim code that the search chooses, with the quantizer as load."""

import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from abeam import design, measure, modulator, ngspice  # noqa: E402

GROUP_DELAY_FREQUENCY = 1e6


def ac_body(code):
    trim1 = "{vddd}" if code & 2 else "0"
    trim0 = "{vddd}" if code & 1 else "0"
    return f"""VDDA_SOURCE vdda 0 {{vdd}}
VDDD_SOURCE vddd 0 {{vddd}}
VCM_SOURCE vcm 0 {design.VCM}
VREFP_SOURCE vrefp_source 0 {design.VREFP}
RREFP vrefp_source vrefp 50
VREFN_SOURCE vrefn_source 0 {design.VREFN}
RREFN vrefn_source vrefn 50
VRES_SOURCE vres 0 dc {design.VCM} ac 1
VSMP smp 0 {{vddd}}
VTRIM1 gm_trim1 0 {trim1}
VTRIM0 gm_trim0 0 {trim0}
XBIAS vbn vdda 0 bias
XPRE vres vcm vqp vqn gm_trim1 gm_trim0 vbn vdda 0 preamplifier
XQUANT vqp vqn smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer
CQ3 q3 0 5f
CQ2 q2 0 5f
CQ1 q1 0 5f
CQ0 q0 0 5f
CRDY rdy 0 5f
.control
ac dec 50 1k 1g
let gain = mag(v(vqp)-v(vqn))
let phase = cph(v(vqp)-v(vqn))
meas ac gain_low find gain at=1e3
meas ac phase_a find phase at={GROUP_DELAY_FREQUENCY * 0.9:.6g}
meas ac phase_b find phase at={GROUP_DELAY_FREQUENCY * 1.1:.6g}
.endc
"""


def main():
    settings = ngspice.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"])
    code, total, gains = modulator.trim_search(folder, settings)
    text = ngspice.run("gain_ac", ac_body(code), folder, settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"])
    values = ngspice.measured(text, ["gain_low", "phase_a", "phase_b"])
    step = 2 * math.pi * GROUP_DELAY_FREQUENCY * 0.2
    delay = -(values["phase_b"] - values["phase_a"]) / step
    figures = {"gain": values["gain_low"], "trim_code": code, "loop_gain": total,
               "hold_gain": gains[code][0], "group_delay_ns": delay * 1e9}
    for number, (g_s, g_a) in sorted(gains.items()):
        figures[f"gain_code{number}"] = g_a
    ngspice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
