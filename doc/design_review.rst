Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the plan, and a second review of the plan followed. Each row below is a case that held, with its severity, the fix or the reason for none, and the test or run that covers it. Rows 1 to 11 come from the first review, rows 12 to 15 from the second, and rows 16 to 18 from the first circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The ramp budget omitted the pre-amplifier's group delay: 5.3 ns of lag gave 0.42 LSB each way on the 4 LSB per clock ramp.
     - high
     - The sampling instant is the end of sampling less tau_d, the group delay at tt (3.5 ns), used by every bench and the model. Poles at 80 MHz or more keep the corner spread near 1 ns.
     - tran at every corner; the gain bench prints group_delay_ns
   * - 2
     - The C_H2 exchange cancelled only C_H1, so the parasitic of VRES kept 8 % of the old residue.
     - high
     - C_H1 + C_p = C_H2. With the parasitic measured at about 65 units, C_H2 is 105 units and C_H1 40 units. m is -0.95 % at tt and 0.62 % at ff, but -1.8 % at ss and -3.2 % at ss_cold since the C_S park switch was widened; that miss is listed in signoff/pending.
     - memory bench at every corner (memory_pct); tran
   * - 3
     - C_p pulled G_S to 0.23, so the pre-amplifier needed a gain above 4.4, and the quantizer's top-plate parasitic made alpha 1.06.
     - high
     - The hold capacitors are sized for G_S = 0.25 with the measured parasitics, the quantizer's fixed capacitor is reduced by its measured top-plate parasitic (alpha 0.999 at tt), and the trim search measures G_S G_A and picks the code nearest unity with G_A inside 3.6 to 4.4.
     - gain at every corner; the trim search in tran and psr
   * - 4
     - At the range ends D is clipped while CNG, UD and DELTA still reported steps, and DELTA could not hold the search's steps.
     - medium
     - Events describe the applied step a = clip(D + s) - D and stay low in the search. Full scale is 0.1 to 1.096 V.
     - RTL bench cases at 0 and 127; the tran segment at 1.12 V prints events_above_range
   * - 5
     - A 1.14 um MIM unit is below the kit's minimum MIM area.
     - medium
     - Unit of 1.15 um square.
     - DRC of the drawn quantizer (not drawn yet, listed in signoff/pending)
   * - 6
     - Model agreement over the search clocks cannot hold near a search threshold.
     - medium
     - The agreement row counts the clocks that ramp_error counts; the search clocks' difference is printed beside it.
     - agree bench (not built yet, listed in signoff/pending)
   * - 7
     - CI time was budgeted for tran alone.
     - medium
     - A budget for every bench, psr with the clock held, circuit faults on block benches.
     - CPU time of every bench in the README; CI wall time in each closing note
   * - 8
     - psr could fire an update on a residue near a threshold, a 2 mV jump of VRES unrelated to coupling.
     - medium
     - After lock the clock is held low, so no update can fire; G_S comes from a 2 mV step of VIN in the same run.
     - psr at every corner
   * - 9
     - A 5 fF ripple budget contradicted a 16 um wide A1 input.
     - medium
     - A1 is 8 um by 2 um (4.6 fF of gate-drain capacitance, 5.5 fF of coupling from VRES to ripple-carrying nodes at tt); the budget is 6.5 fF after row 13.
     - psr at every corner
   * - 10
     - A2's output common mode cannot stay within 0.75 to 0.95 V over the supply range.
     - low
     - It is a fixed 0.2 to 0.3 V below VDDA. Measured 0.135 V at ss_cold and 0.16 V at ff; the quantizer is checked with its input up to VDDA - 0.13 V.
     - rdy and tran at ss_cold and ff
   * - 11
     - A reset pulse that spans no clock edge left the old code on the DAC.
     - medium
     - RST_N asserts asynchronously to D = 64 and releases at a clock edge through two flops.
     - RTL bench case with a 3 ns pulse; tran resets
   * - 12
     - A code resting at 0 or 127, or on a static input, is never refreshed, so hold-node leakage opens a dead zone of tens of LSB after milliseconds.
     - high
     - conversion_control forces an update (EVT high, CNG low, D unchanged) after 255 clocks without one.
     - RTL bench case "refresh after 255 idle clocks"; the model's leakage run is not built yet (listed in signoff/pending)
   * - 13
     - The ripple bench measured only half of the residue's movement, since an update at the ripple's trough leaves the coupling of the full swing.
     - medium
     - psr reports the peak-to-peak movement of VRES divided by G_S, and the coupling budget is 6.5 fF.
     - psr at every corner (residue_ripple_mv)
   * - 14
     - Q could change at the clock edge that registers it.
     - medium
     - The quantizer registers Q and changes it only when a conversion completes, 29 to 35 ns into the clock at every corner. RDY, which first fell with SMP's rise and raced the same edge, now stays high until the next sampling ends. The logic's input constraint waits for the flow.
     - rdy at every corner; flow constraints not built yet (listed in signoff/pending)
   * - 15
     - Lock was judged against the segment's own settled code, so a code stuck at 64 or settled on a wrong level passed.
     - high
     - Lock is judged against (VIN - VREFN)/LSB plus one static offset shared by the three DC inputs; a segment whose settled code is more than 1 LSB from it never locks.
     - tests/test_measure.py (stuck and wrong-level cases); tran
   * - 16
     - NMOS-only switches at VCM have 45 kOhm um at ss_cold, and a park switch wide enough to settle the top plate moved it by 50 to 70 mV through its channel and overlap charge.
     - high
     - Transmission gates whose PMOS has its body on VCM, equal widths; -9 to +2 mV of injection over the corners.
     - memory and tran at every corner
   * - 17
     - Short-channel switches at mid-rail are nearly off at ss_cold, so VRES crept for 15 ns after an update.
     - high
     - 0.5 um devices for every switch that passes a level near VCM.
     - memory and tran at ss_cold
   * - 18
     - Gate tunnelling of the switches that are on during tracking drives current into the hold node: VRES drifted by 0.24 mV/us in the ripple bench at ff, about 270 pA, and an operating point gave 240 pA at ff and -40 C and 21 pA at tt. The budget of 20 pA at 85 C counted junctions only.
     - medium
     - None yet. The ripple bench takes its G_S step about the drift's trend; the fix (smaller NMOS halves on VRES, or a lower gate level) is not made yet.
     - psr at every corner (hold_gain); listed in signoff/pending
