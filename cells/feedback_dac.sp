* UNIT CAPACITOR BANKS
* Every unit is its own instance so that each draws its own mismatch.
.subckt dac_unit1 TOP BOT
XC TOP BOT cap_cmim w=1.15u l=1.15u $ 1.32 um2, just above the kit's minimum MIM area
.ends dac_unit1

.subckt dac_unit2 TOP BOT
X1 TOP BOT dac_unit1
X2 TOP BOT dac_unit1
.ends dac_unit2

.subckt dac_unit4 TOP BOT
X1 TOP BOT dac_unit2
X2 TOP BOT dac_unit2
.ends dac_unit4

.subckt dac_unit8 TOP BOT
X1 TOP BOT dac_unit4
X2 TOP BOT dac_unit4
.ends dac_unit8

.subckt dac_unit16 TOP BOT
X1 TOP BOT dac_unit8
X2 TOP BOT dac_unit8
.ends dac_unit16

.subckt dac_unit32 TOP BOT
X1 TOP BOT dac_unit16
X2 TOP BOT dac_unit16
.ends dac_unit32

.subckt dac_unit64 TOP BOT
X1 TOP BOT dac_unit32
X2 TOP BOT dac_unit32
.ends dac_unit64

* BIT SWITCHES
* In the update the bottom plate takes VREFP through the PMOS pair when D is high and VREFN through
* the NMOS pair when D is low; in tracking it rests on VCM. Widths follow the bit weight.
.subckt dac_bit64 BOT D VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS
XMIP DB D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ complement of the code bit
XMIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, one gate pair of load
XMP1 UP DB VREFP VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ stacked pair, twice the width of one switch for 64 units, 300 Ohm
XMP2 BOT UPDATE_B UP VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ second of the pair, same width
XMN1 DOWN DB VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ full VDDD overdrive at 0.1 V
XMN2 BOT UPDATE DOWN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ second of the pair, same width
XMN3 BOT TRACK VCM VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ long channel for the lowest threshold at VCM, 2.9 kOhm with the PMOS at ss_cold
XMP3 BOT TRACK_B VCM VDDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ its well must take VREFP, and with the NMOS it settles 64 units in 0.35 ns at ss_cold
.ends dac_bit64

.subckt dac_bit16 BOT D VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS
XMIP DB D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ complement of the code bit
XMIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, one gate pair of load
XMP1 UP DB VREFP VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair, twice the width of one switch for 16 units
XMP2 BOT UPDATE_B UP VDDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second of the pair, same width
XMN1 DOWN DB VREFN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ full VDDD overdrive at 0.1 V
XMN2 BOT UPDATE DOWN VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second of the pair, same width
XMN3 BOT TRACK VCM VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ a quarter of bit 64 for 16 units
XMP3 BOT TRACK_B VCM VDDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ its well must take VREFP, same width as the NMOS
.ends dac_bit16

.subckt dac_bit4 BOT D VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS
XMIP DB D VDDD VDDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ complement of the code bit
XMIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, one gate pair of load
XMP1 UP DB VREFP VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, twice the width of one switch for up to 8 units
XMP2 BOT UPDATE_B UP VDDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ second of the pair, same width
XMN1 DOWN DB VREFN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ full VDDD overdrive at 0.1 V
XMN2 BOT UPDATE DOWN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ second of the pair, same width
XMN3 BOT TRACK VCM VSS sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ bit 64 scaled to 8 units, rounded up
XMP3 BOT TRACK_B VCM VDDD sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ its well must take VREFP, same width as the NMOS
.ends dac_bit4

.subckt dac_dummy BOT VREFN VCM UPDATE TRACK TRACK_B VDDD VSS
XMN2 BOT UPDATE VREFN VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ coded 0, so VREFN in every update
XMN3 BOT TRACK VCM VSS sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ long channel at VCM, as the smallest bit
XMP3 BOT TRACK_B VCM VDDD sg13_lv_pmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ same as the NMOS
.ends dac_dummy

* FEEDBACK DAC AND HOLD NODE
* Every switch on TOP, VRES and the C_H2 plates is a PMOS with its body on VCM. Its overdrive does
* not depend on VDDD, it has no junction to a supply, and it conducts in both directions near VCM
* at ss_cold. Its channel and overlap charge are the same kind at every switch, so the park
* switch's release and the join's draw cancel at every corner.
.subckt feedback_dac VIN VCM VREFP VREFN VRES D6 D5 D4 D3 D2 D1 D0 PHI1 PHI1E PHI2 PHI2E FLIP VDDD VSS

* PHASE BUFFERS
XB1 UPDATE_B PHI1 VDDD VSS sg13g2_inv_4 $ eight bits of bottom switches
XB2 UPDATE UPDATE_B VDDD VSS sg13g2_inv_4
XB3 TRACK_B PHI2 VDDD VSS sg13g2_inv_4
XB4 TRACK TRACK_B VDDD VSS sg13g2_inv_4
XB5 PARK_B PHI1E VDDD VSS sg13g2_inv_2 $ 16 um park switch
XB6 JOIN_B PHI2E VDDD VSS sg13g2_inv_2
XB7 FLIP_B FLIP VDDD VSS sg13g2_inv_1
XB8 PHI1_B PHI1 VDDD VSS sg13g2_inv_1

* HOLD SWITCH ORDER
* At the end of tracking TOP leaves VRES at PHI2E, the C_H2 plate on VRES is released at PHI2 and
* the plate on VCM only at PHI1. Charge that the first two switches leave on VRES is then shared
* by C_H1 and C_H2 and cancels in the exchange, however it depends on the residue.
XB9 HOLD_A_B FLIP PHI2 VDDD VSS sg13g2_nand2_1 $ C_H2 straight while FLIP is high
XB10 HOLD_B_B FLIP_B PHI2 VDDD VSS sg13g2_nand2_1 $ C_H2 exchanged while FLIP is low
XB11 REST_A_B FLIP PHI1_B VDDD VSS sg13g2_nand2_1
XB12 REST_B_B FLIP_B PHI1_B VDDD VSS sg13g2_nand2_1

* SHARED TOP PLATE
* TOP carries C_S and the DAC. It is parked on VCM in the update and joins VRES in the track phase.
XMTOP TOP JOIN_B VRES VCM sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 1.6 kOhm at ss_cold for VRES's settling, and its draw at the join balances the park switch
XMPARK TOP PARK_B VCM VCM sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 1.2 kOhm at ss_cold, parks 556 fF within the update

* INPUT CAPACITOR
* C_S is two halves. In the update their bottoms take VREFP and VREFN through switches with full
* overdrive, so C_S's charge reaches TOP as fast as the DAC's while the park switch holds TOP on
* VCM. The conversion is then referred to the mean of VREFP and VREFN, and VCM must equal it: an
* error in VCM shifts the conversion by about as much at the input.
XCS1 TOP SAMPLE_P dac_unit64 $ C_S, 128 units of the DAC's own unit so VIN and the DAC see one gain; this half parks on VREFP
XCS2 TOP SAMPLE_N dac_unit64 $ this half parks on VREFN
XMSINP SAMPLE_P TRACK VIN VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ half the input switch for half of C_S; VIN spans 0.1 to 1.1 V and the long channel keeps mid-range on at ss_cold
XMSIPP SAMPLE_P TRACK_B VIN VDDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 1.7 kOhm with the NMOS at mid-range and ss_cold; with the 1 kOhm source the input pole is near 300 MHz
XMSINN SAMPLE_N TRACK VIN VSS sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as for the other half
XMSIPN SAMPLE_N TRACK_B VIN VDDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ same as for the other half
XMSCP SAMPLE_P UPDATE_B VREFP VDDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice bit 6's stacked pair for 64 units; 4 and 12 um bent the static transfer more at ss_cold
XMSCN SAMPLE_N UPDATE VREFN VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ full VDDD overdrive at 0.1 V, half the PMOS as in the DAC's bits

* BINARY DAC
XC6 TOP BOT6 dac_unit64
XC5 TOP BOT5 dac_unit32
XC4 TOP BOT4 dac_unit16
XC3 TOP BOT3 dac_unit8
XC2 TOP BOT2 dac_unit4
XC1 TOP BOT1 dac_unit2
XC0 TOP BOT0 dac_unit1
XCD TOP BOTD dac_unit1 $ dummy, always at VREFN in the update, so the DAC is 128 units
XS6 BOT6 D6 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit64
XS5 BOT5 D5 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit16
XS5B BOT5 D5 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit16 $ two halves for 32 units
XS4 BOT4 D4 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit16
XS3 BOT3 D3 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit4
XS2 BOT2 D2 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit4
XS1 BOT1 D1 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit4
XS0 BOT0 D0 VREFP VREFN VCM UPDATE UPDATE_B TRACK TRACK_B VDDD VSS dac_bit4
XSD BOTD VREFN VCM UPDATE TRACK TRACK_B VDDD VSS dac_dummy

* HOLD CAPACITORS
* C_H1 + C_p = C_H2, so the exchange of C_H2 cancels the old residue, and C_H1 + C_p + C_H2 with the
* top plate's parasitic gives G_S = 1/4. Both were centred on the memory bench between ss_cold and
* ff, with C_p near 45 units.
XH1A VRES VCM dac_unit64 $ C_H1, 66 units
XH1B VRES VCM dac_unit2
XH2A HOLD_P HOLD_N dac_unit64 $ C_H2, 111 units, exchanged at every update
XH2B HOLD_P HOLD_N dac_unit32
XH2C HOLD_P HOLD_N dac_unit8
XH2D HOLD_P HOLD_N dac_unit4
XH2E HOLD_P HOLD_N dac_unit2
XH2F HOLD_P HOLD_N dac_unit1
XMHA1 HOLD_P HOLD_A_B VRES VCM sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3.1 kOhm at ss_cold, wider only added gate leakage without settling VRES faster
XMHA2 HOLD_N REST_A_B VCM VCM sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ off the hold node while tracking, so twice as wide for settling
XMHB1 HOLD_N HOLD_B_B VRES VCM sg13_lv_pmos w=6u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ same as XMHA1
XMHB2 HOLD_P REST_B_B VCM VCM sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ same as XMHA2

* VCM DECOUPLING
XDEC VCM VSS cap_cmim w=18u l=18u $ 0.5 pF holds VCM while the park switch draws from it

* WIRE ESTIMATES
CW1 VRES VSS 8f $ wire estimate, hold node to A1 and the hold capacitors
CW2 TOP VSS 12f $ wire estimate, shared top plate across the array
CW3 SAMPLE_P VSS 4f $ wire estimate
CW3B SAMPLE_N VSS 4f $ wire estimate
CW4 HOLD_P VSS 3f $ wire estimate
CW5 HOLD_N VSS 3f $ wire estimate
.ends feedback_dac
