quantizer rdy delay and codes at the bin centres
.param lsb=7.8125m
.param common={vdd-0.25}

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
Vsmp smp_source 0 pulse(0 {vddd} 1n 0.2n 0.2n 23.8n 50n)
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
+ 852n {3.5*lsb} 853n {4*lsb})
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
+ 852n {3.5*lsb} 853n {4*lsb})
Rsource_p vqp_source vqp 6k
Rsource_n vqn_source vqn 6k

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
let rdy_ns = worst*1e9
let code_errors = errors
print rdy_ns
print code_errors
.endc
.end
