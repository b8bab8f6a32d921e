.subckt preamplifier VRES VCM VQP VQN GM_TRIM1 GM_TRIM0 VBN VDDA VSS

* A1 INPUT PAIR
XM1 O1N VRES T1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 16 um2 for 1.4 mV pair sigma; 8 um wide keeps the gate-drain coupling to ripple near 4.6 fF
XM2 O1P VCM T1 VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ matched half of XM1
XT1 T1 VBN VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=5 $ five tail units
XR1 VDDA O1N VSS rppd w=1u l=72u $ gain of 2 with gm of XM1
XR2 VDDA O1P VSS rppd w=1u l=72u $ matched load

* A2 INPUT PAIR
XM3 VQN O1P T2 VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ code 0 width, gm/Id near 9
XM4 VQP O1N T2 VSS sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XT2 T2B VBN VSS VSS sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u m=22 $ 22 tail units, 0.2 V drop on the loads at tt
XC2 T2 VCM T2B VSS sg13_lv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode on VCM, so the tail current no longer follows VDDA through A1's output level
XR3 VDDA VQN VSS rppd w=1u l=21.9u $ output pole above 80 MHz with 300 fF
XR4 VDDA VQP VSS rppd w=1u l=21.9u

* A2 GM TRIM
XM5 D5N O1P T2 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bit 0
XM6 D5P O1N T2 VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 D7N O1P T2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bit 1
XM8 D7P O1N T2 VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5 VQN S0 D5N VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PMOS, since an NMOS switch has no overdrive at VDDA - 0.2 V
XS6 VQP S0 D5P VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS7 VQN S1 D7N VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8 VQP S1 D7P VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI0P S0 GM_TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum inverter, static
XI0N S0 GM_TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1P S1 GM_TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N S1 GM_TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* WIRE ESTIMATES
C1 VQP VSS 5f $ wire estimate to the quantizer
C2 VQN VSS 5f $ wire estimate to the quantizer
.ends
