.subckt biquad_core v1p v1n outp outn vn1 vn3 cm1 cm2 cm3 ibias1 ibias2 ibias3 ishunt vtune_n vtune_p
+ vnref test_en vdd vss

* TEST_EN BUFFERS
XBi1 tenb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBi2 tenb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBi3 ten tenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBi4 ten tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATOR OTA1, V1 TO VOUT
XO1 v1p v1n outp outn vn1 cm1 vnref ibias1 vtune_n vtune_p vdd vss ota

* DAMPING OTA2
* Its outputs reach V1 crossed in filter mode (a loss) and straight in test mode (a gain).
XO2 v1p v1n o2p o2n vn2 cm2 vnref ibias2 vtune_n vtune_p vdd vss ota

* Quarter bias in test mode
* Three times OTA2's bias diode joins it in parallel, so OTA2 keeps a quarter of ibias2.
XSq ibias2 ten qd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq qd ibias2 vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=17.4 as=17.4 pd=125 ps=125

* FEEDBACK OTA3, VOUT TO V1
XO3 outp outn v1n v1p vn3 cm3 vnref ibias3 vtune_n vtune_p vdd vss ota

* TEST-MODE SWITCHES
* Transmission gates in series with a current output, so their 1 kohm adds no loss at V1.
XSfp1 o2p tenb v1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSfp2 o2p ten v1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSfn1 o2n tenb v1p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSfn2 o2n ten v1p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XStp1 o2p ten v1p vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStp2 o2p tenb v1p vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XStn1 o2n ten v1n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XStn2 o2n tenb v1n vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TEST-MODE SHUNT
* A fifth of the OTA tied as a resistor (0.2 Gm). With no ishunt in filter mode it only adds its
* capacitance, which then stays the same in both modes.
XSh v1p v1n ishunt vtune_n vtune_p vdd vss shunt

* COMMON-MODE RECOVERY
* OTA1 and OTA3 act as two inverters on the common mode once a node leaves the tails' window, so the
* core can latch with V1 high and Vout low, or the reverse. Only a quarter of each PMOS tail is
* steered, which cannot pull a starved input pair back. Two circuits break both states in both modes.

* Cross clamps
* A hard latch (one node near a rail) takes both vn to ground, where the sense detector is blind.
* Each clamp conducts once its node is a threshold away from the node on the same side of the other
* capacitor, so they stay off in operation, where that difference is the signal alone (about 0.2 V).
* The NMOS bodies at ground add body effect at the normal common mode.
XMc1p v1p outp vss v1p sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMc1n v1n outn vss v1n sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMc2p outp v1p vss outp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMc2n outn v1n vss outn sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMu1p vdd outp v1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMu1n vdd outn v1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMu2p vdd v1p outp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMu2n vdd v1n outn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3

* Sense detector
* A soft latch leaves V1 and Vout about 0.6 V apart, inside the cross clamps' threshold at -40 C,
* with vn1 and vn3 0.3 V or more apart. The detector ties V1 to Vout while they stay parted.
XRec v1p v1n outp outn vn1 vn3 ibias1 vdd vss recovery

* CAPACITORS
* Totals of 1.0 pF at V1 and 1.55 pF at Vout per side; the MIMs are what the parasitics leave.
XC1p v1p vss sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
XC1n v1n vss sky130_fd_pr__cap_mim_m3_1 w=18.1 l=18.1
XC2p outp vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4
XC2n outn vss sky130_fd_pr__cap_mim_m3_1 w=24.4 l=24.4

* WIRE LOADS
Cw_v1p v1p vss 20f
Cw_v1n v1n vss 20f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
Cw_o2p o2p vss 5f
Cw_o2n o2n vss 5f
.ends biquad_core

.subckt shunt v1p v1n ishunt vtune_n vtune_p vdd vss

* DIODE-TIED INPUTS
XMn1 v1p v1p sn1 sn1 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=66 ps=66
XMn2 v1n v1n sn2 sn2 sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=66 ps=66
XMp1 v1p v1p sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=4 ad=4.06 as=4.06 pd=30 ps=30
XMp2 v1n v1n sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=4 ad=4.06 as=4.06 pd=30 ps=30

* TRIODE DEGENERATION
XRn1 sn1 vtune_n vn vn sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
XRn2 sn2 vtune_n vn vn sky130_fd_pr__nfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.8 ps=1.8
XRp1 sp1 vtune_p vp vp sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.52 as=0.52 pd=4.2 ps=4.2
XRp2 sp2 vtune_p vp vp sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.52 as=0.52 pd=4.2 ps=4.2

* TAILS
* 12 uA per side from 2 uA. The PMOS tails carry the whole 12 uA, because V1's
* common-mode loop takes up the difference.
XMnb ishunt ishunt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtn1 sn1 ishunt vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=52 ps=52
XMtn2 sn2 ishunt vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=52 ps=52
XMnp pb ishunt vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XMtp1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.9 as=13.9 pd=100 ps=100
XMtp2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.9 as=13.9 pd=100 ps=100
.ends shunt

.subckt recovery v1p v1n outp outn vn1 vn3 ibias1 vdd vss

* SENSE FILTER
* About 267 kohm a side at ss into 0.45 pF across the pair's gates, a differential pole near 660 kHz.
* Only the difference is filtered, because the pair rejects the dip that both vn share.
XRf1 vn1 f1 vss sky130_fd_pr__res_high_po w=0.35 l=250
XRf3 vn3 f3 vss sky130_fd_pr__res_high_po w=0.35 l=250
XCf f1 f3 sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* BIAS
* 1 uA, a tenth of OTA1's bias diode
XMb1 pb ibias1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DETECTOR
* 2 uA tail
XMt ct pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
* W/L 0.25 keeps the pair in strong inversion, so it steers over about 0.2 V rather than a few UT.
XM1 d1 f1 ct ct sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM3 d3 f3 ct ct sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMl1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMl3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* THRESHOLD
* The stack holds g low only while both halves carry their share. Each mirrors at 2 against the
* 0.5 uA of XMr, so g rises once either half falls below about a quarter of the tail.
XMs1 g d1 x vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMs3 x d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr g pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* EQUALIZERS
* Small, because their junctions load V1 and Vout in operation, where g sits near ground.
XMe1 v1p g outp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMe2 v1n g outn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
Cw_f1 f1 vss 5f
Cw_f3 f3 vss 5f
Cw_g g vss 10f
.ends recovery
