.subckt bias VBN VDDA VSS

* BETA MULTIPLIER CORE
XN1 NG NG VSS VSS sg13_lv_nmos w=3.84u l=1.6u as=1.306p ad=1.306p ps=8.36u pd=8.36u $ L and current density of A1's inputs, so their gm follows 1/R
XN2 ND NG NR VSS sg13_lv_nmos w=3.84u l=1.6u as=1.306p ad=1.306p ps=8.36u pd=8.36u m=16 $ K = 16, where gm R of XN1 moves least over the corners
XR1 NR VSS VSS rppd w=1u l=125u $ about 33 kOhm for 3.4 uA
XN3 NB NC ND VSS sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ holds the drain of XN2, whose DIBL otherwise makes the current follow VDDA
XP1 NG NB VDDA VDDA sg13_lv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ long for supply rejection, wide to keep VSG low at 1.08 V
XP2 NB NB VDDA VDDA sg13_lv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ mirror of XP1, same size

* CASCODE GATE
XP3 NC NB VDDA VDDA sg13_lv_pmos w=5u l=10u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ quarter of the core current
XN4 NC NC VSS VSS sg13_lv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ narrow and long, leaves XN2 0.16 V or more of drain voltage

* TAIL REFERENCE
XP4 VBN NB VDDA VDDA sg13_lv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ mirror of XP1, one core current into the tail reference
XN5 VBN VBN VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit of every tail, long for output resistance

* START-UP
XP5 NS VSS VDDA VDDA sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-up, well under 1 uA
XN6 NS NG VSS VSS sg13_lv_nmos w=4.8u l=1u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ outruns XP5 at every corner once the core runs
XN7 NB NS VSS VSS sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the PMOS gates down while the core is off
.ends
