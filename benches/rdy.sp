quantizer rdy delay and codes
.param lsb=7.8125m
.param common={vdd-0.25}
.param width=23.8n
.param period=50n
.param hold=0
.param level=0
.param shift=0

* SUPPLIES AND REFERENCES
* The bench starts from zero with the supplies ramping in 1 ns and skips the operating point,
* which the floating top plates leave to chance.
Vdda vdda 0 pwl(0 0 1n {vdd})
Vddd vddd 0 pwl(0 0 1n {vddd})
Vrefp refp_source 0 pwl(0 0 1n 1.1)
Rrefp refp_source vrefp 50
Vrefn refn_source 0 pwl(0 0 1n 0.1)
Rrefn refn_source vrefn 50

* SAMPLING CLOCK
* SMP rises with the supplies, so the SAR logic is cleared before the first conversion.
Vsmp smp_source 0 pulse(0 {vddd} 1n 0.2n 0.2n {width} {period})
Rsmp smp_source smp 50

* INPUT
* Half the difference on each side, one step of 1 LSB per clock from -8 to +8, the first clock repeated to settle
Vcommon common 0 pwl(0 0 1n {common})
Vhalf_p vqp_source common pwl(
+ 0 {-4*lsb}
+ 102n {-4*lsb} 103n {-3.5*lsb}
+ 152n {-3.5*lsb} 153n {-3*lsb}
+ 202n {-3*lsb} 203n {-2.5*lsb}
+ 252n {-2.5*lsb} 253n {-2*lsb}
+ 302n {-2*lsb} 303n {-1.5*lsb}
+ 352n {-1.5*lsb} 353n {-1*lsb}
+ 402n {-1*lsb} 403n {-0.5*lsb}
+ 452n {-0.5*lsb} 453n {0*lsb}
+ 502n {0*lsb} 503n {0.5*lsb}
+ 552n {0.5*lsb} 553n {1*lsb}
+ 602n {1*lsb} 603n {1.5*lsb}
+ 652n {1.5*lsb} 653n {2*lsb}
+ 702n {2*lsb} 703n {2.5*lsb}
+ 752n {2.5*lsb} 753n {3*lsb}
+ 802n {3*lsb} 803n {3.5*lsb}
+ 852n {3.5*lsb} 853n {4*lsb}) td={hold}
Vhalf_n common vqn_source pwl(
+ 0 {-4*lsb}
+ 102n {-4*lsb} 103n {-3.5*lsb}
+ 152n {-3.5*lsb} 153n {-3*lsb}
+ 202n {-3*lsb} 203n {-2.5*lsb}
+ 252n {-2.5*lsb} 253n {-2*lsb}
+ 302n {-2*lsb} 303n {-1.5*lsb}
+ 352n {-1.5*lsb} 353n {-1*lsb}
+ 402n {-1*lsb} 403n {-0.5*lsb}
+ 452n {-0.5*lsb} 453n {0*lsb}
+ 502n {0*lsb} 503n {0.5*lsb}
+ 552n {0.5*lsb} 553n {1*lsb}
+ 602n {1*lsb} 603n {1.5*lsb}
+ 652n {1.5*lsb} 653n {2*lsb}
+ 702n {2*lsb} 703n {2.5*lsb}
+ 752n {2.5*lsb} 753n {3*lsb}
+ 802n {3*lsb} 803n {3.5*lsb}
+ 852n {3.5*lsb} 853n {4*lsb}) td={hold}
* The near-threshold runs add level LSB_q and shift volts to the first clock's input.
Vnear_p vqp_near vqp_source {(level*lsb+shift)/2}
Vnear_n vqn_source vqn_near {(level*lsb+shift)/2}
Rsource_p vqp_near vqp 6k
Rsource_n vqn_near vqn 6k

* QUANTIZER
Xquantizer vqp vqn smp vrefp vrefn q3 q2 q1 q0 rdy vdda vddd 0 quantizer

* LOADS, 5 fF OF WIRE AND ONE GATE EACH
Cwire_q3 q3 0 5f
Cwire_q2 q2 0 5f
Cwire_q1 q1 0 5f
Cwire_q0 q0 0 5f
Cwire_rdy rdy 0 5f
Xload_q3 load_q3 q3 vddd 0 sg13g2_inv_1
Xload_q2 load_q2 q2 vddd 0 sg13g2_inv_1
Xload_q1 load_q1 q1 vddd 0 sg13g2_inv_1
Xload_q0 load_q0 q0 vddd 0 sg13g2_inv_1
Xload_rdy load_rdy rdy vddd 0 sg13g2_inv_1

.save v(smp) v(rdy) v(q3) v(q2) v(q1) v(q0) v(vddd)
* The latch resolves 4 mV, below the default tolerance, so reltol is tightened.
.option reltol=1e-4
.tran 1n 900n uic

.control
* BIN CENTRES
run
let half = vecmax(v(vddd))/2
let worst = 0
let errors = 0
let k = 1
while k le 17
  let start = k*50n
  let delay = -1
  meas tran delay trig v(smp) val=$&half fall=1 td=$&start targ v(rdy) val=$&half rise=1 td=$&start > /dev/null
  if delay lt 0
    let delay = 50n
  end
  if delay gt worst
    let worst = delay
  end
  let probe = start + 48n
  meas tran bit3 find v(q3) at=$&probe > /dev/null
  meas tran bit2 find v(q2) at=$&probe > /dev/null
  meas tran bit1 find v(q1) at=$&probe > /dev/null
  meas tran bit0 find v(q0) at=$&probe > /dev/null
  let code = 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
  let ideal = k - 1
  if ideal gt 15
    let ideal = 15
  end
  if code ne ideal
    let errors = errors + 1
  end
  let k = k + 1
end
set half_value = "$&half"
set worst_value = "$&worst"
set errors_value = "$&errors"

* NEAR THE THRESHOLDS
* Each threshold is bisected from 0.25 LSB_q either side of its ideal place to under 1 uV, on
* the bit that its decision sets, so that a gross code cannot steer the search. Every step is one
* conversion, and each must give a code beside the threshold and counts in the RDY delay. The
* half-step midpoint charges from zero through its divider, so each run samples for about 100 ns
* and holds the input steady. Values live in control variables, since each transient opens a
* new plot.
alterparam width = 98.8n
alterparam period = 1u
alterparam hold = 1u
foreach below 7 11 5 8
  let above = $below + 1
  let weight = 1
  let rest = above
  while rest eq 2*floor(rest/2)
    let rest = rest/2
    let weight = 2*weight
  end
  let level = $below + 0.5
  set weight_value = "$&weight"
  set above_value = "$&above"
  set level_value = "$&level"
  set low = -1.953125e-3
  set high = 1.953125e-3
  set low_code = -1
  set high_code = -1
  set low_delay = -1
  set high_delay = -1

  repeat 12
    let middle = ($low + $high)/2
    set middle_value = "$&middle"
    alterparam level = $level_value
    alterparam shift = $middle_value
    reset
    * Steps are held to 0.1 ns. A balanced latch moves slowly enough for 0.5 ns steps, and the
    * step that met its regeneration stopped ngspice with a timestep too small, at 0.2 ns too in
    * one run at ff.
    * The run ends 4.5 ns after the slowest RDY so far, and the code is read 4 ns after it. A
    * conversion whose RDY comes later than 2.5 ns before the read is run again to 124 ns.
    let span = $worst_value + 4n
    if span gt 23.5n
      let span = 23.5n
    end
    let probe = 100n + span
    let stop = probe + 0.5n
    set probe_value = "$&probe"
    set span_value = "$&span"
    tran 1n $&stop 0 0.1n uic

    * Every measured value is preset, since a failed meas keeps the old value. A run that stops
    * early then reads as code -1.
    let delay = -1
    meas tran delay trig v(smp) val=$half_value fall=1 targ v(rdy) val=$half_value rise=1 td=99n > /dev/null
    let late = (delay lt 0) + (delay gt $span_value - 2.5n)
    if late gt 0
      if $span_value lt 23.5n
        tran 1n 124n 0 0.1n uic
        set probe_value = "123.5n"
        let delay = -1
        meas tran delay trig v(smp) val=$half_value fall=1 targ v(rdy) val=$half_value rise=1 td=99n > /dev/null
      end
    end
    if delay lt 0
      let delay = 50n
    end
    let bit3 = -1
    let bit2 = -1
    let bit1 = -1
    let bit0 = -1
    meas tran bit3 find v(q3) at=$probe_value > /dev/null
    meas tran bit2 find v(q2) at=$probe_value > /dev/null
    meas tran bit1 find v(q1) at=$probe_value > /dev/null
    meas tran bit0 find v(q0) at=$probe_value > /dev/null
    let valid = (bit3 gt -0.5) * (bit2 gt -0.5) * (bit1 gt -0.5) * (bit0 gt -0.5)
    let code = valid*(8*(bit3 gt $half_value) + 4*(bit2 gt $half_value) + 2*(bit1 gt $half_value) + (bit0 gt $half_value)) - (1 - valid)
    let decision = floor(code/$weight_value) - 2*floor(code/(2*$weight_value))
    let worst = $worst_value
    if delay gt worst
      let worst = delay
    end
    let errors = $errors_value
    if code ne $below
      if code ne $above_value
        let errors = errors + 1
      end
    end
    set worst_value = "$&worst"
    set errors_value = "$&errors"
    set code_value = "$&code"
    let delay_ns = delay*1e9
    set delay_value = "$&delay_ns"
    if decision gt 0
      set high = "$middle_value"
      set high_code = "$code_value"
      set high_delay = "$delay_value"
    else
      set low = "$middle_value"
      set low_code = "$code_value"
      set low_delay = "$delay_value"
    end
  end

  * A bracket end that never moved means the threshold lies outside it.
  if $low_code lt 0
    let errors = $errors_value + 1
    set errors_value = "$&errors"
  end
  if $high_code lt 0
    let errors = $errors_value + 1
    set errors_value = "$&errors"
  end
  let threshold = (($low + $high)/2/7.8125e-3 + $level_value - 8)
  let width_uv = ($high - $low)*1e6
  echo "threshold $below|$above_value at $&threshold LSB_q, bracket $&width_uv uV: codes $low_code and $high_code, RDY $low_delay and $high_delay ns"
end

let rdy_ns = $worst_value*1e9
let code_errors = $errors_value
print rdy_ns
print code_errors
.endc
.end
