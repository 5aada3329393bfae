.subckt biquad_core v1p v1n outp outn vn1 vn3 cm1 cm2 cm3 ibias1 ibias2 ibias3 ishunt vtune_n vtune_p
+ vnref test_en vdd vss

* TEST_EN BUFFERS
XBi1 tenb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBi2 tenb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XBi3 ten tenb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBi4 ten tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INTEGRATOR OTA1, V1 TO VOUT
XO1 v1p v1n outp outn vn1 cm1 vnref ibias1 vtune_n vtune_p vdd vss vss ota

* DAMPING OTA2
* Its outputs reach V1 crossed in filter mode (a loss) and straight in test mode (a gain), where
* its degeneration is bypassed, so it limits within a few n UT.
XO2 v1p v1n o2p o2n vn2 cm2 vnref ibias2 vtune_n vtune_p vdd vss ten ota

* TEST-MODE BIAS OF OTA2
* In test mode 19 times OTA2's bias diode joins it, which leaves the diode 0.5 uA of the DAC's
* 10 uA, and XMo adds twice the UT/R reference below (2.5 uA into the diode at tt). The plain pair's
* Gm then follows 1/R like the poly shunt, not 1/UT, so the start margin holds over temperature and
* the res corners. Tails of 12.6, 17.7 and 24.1 uA at ss, tt and ff (schematic op, code 64).
XSq ibias2 ten qd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XMq qd ibias2 vss vss sky130_fd_pr__nfet_01v8 w=380 l=1 nf=76 ad=110 as=110 pd=804 ps=804
XMo ibias2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3

* UT/R reference
* A 4:1 pair with 2.3 kohm under the wide side. ishunt, on only in test mode, feeds the diode side
* and starts it. In filter mode the mirror gates go to vdd and the diode to ground.
* L 0.5 keeps the gate area small: at L 1 the 2 uA start current took 400 ns to charge it.
XMr1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3
XMr2 pg ng rs vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169 ps=169
XRr rs vss vss sky130_fd_pr__res_high_po w=1 l=6
XMr3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XMr4 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.2 ps=21.2
XSr1 pg ten vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr2 ng tenb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr3 ishunt ten ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FEEDBACK OTA3, VOUT TO V1
XO3 outp outn v1n v1p vn3 cm3 vnref ibias3 vtune_n vtune_p vdd vss vss ota

* TEST-MODE SWITCHES
* Transmission gates in series with OTA2's current outputs. LVT because V1 sits near 0.73 V at ss,
* -40 C, where standard devices of both types are off: there the old gates lagged OTA2 by about 45
* deg at 50 MHz and C1 read 131% higher in test mode (caps bench, ss). Wider gates cut the w Ron Cd
* term but add their junctions to C1: at W 40 they added 370 fF in filter mode. On the drawn core
* W 8 left C1 3.4% higher in test mode at ss against -0.2% at tt. W 12, with the bridge dummy's
* wider fingers, gives 0.9%, -0.8% and -0.9% at ss, tt and ff (caps bench, code 64, extracted core).
XSfp1 o2p tenb v1n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XSfp2 o2p ten v1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XSfn1 o2n tenb v1p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XSfn2 o2n ten v1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XStp1 o2p ten v1p vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XStp2 o2p tenb v1p vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XStn1 o2n ten v1n vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
XStn2 o2n tenb v1n vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2

* BRIDGE DUMMY
* Unbiased half-width copies of OTA2's input devices with source and drain tied, so each gate sees
* the overlap of one drain. The NMOS is at L 0.15, because the overlap goes with width alone and the
* shorter gate adds less to C1. Their drains run the other way round from OTA2's (straight in filter
* mode, crossed in test mode), so V1p and V1n are bridged by one set of overlaps in both modes.
* Fingers of 5.1 um rather than 5 also cover the drawn core's wiring from V1 to OTA2's outputs,
* which bridges V1 in test mode only.
XDn1 d1 v1p d1 vss sky130_fd_pr__nfet_01v8_lvt w=81.6 l=0.15 nf=16 ad=23.66 as=23.66 pd=172 ps=172
XDp1 d1 v1p d1 vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 nf=7 ad=10.2 as=10.2 pd=74 ps=74
XDn2 d2 v1n d2 vss sky130_fd_pr__nfet_01v8_lvt w=81.6 l=0.15 nf=16 ad=23.66 as=23.66 pd=172 ps=172
XDp2 d2 v1n d2 vdd sky130_fd_pr__pfet_01v8_lvt w=35 l=0.35 nf=7 ad=10.2 as=10.2 pd=74 ps=74
XSd1f d1 tenb v1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSd1g d1 ten v1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XSd1t d1 ten v1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSd1u d1 tenb v1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XSd2f d2 tenb v1p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSd2g d2 ten v1p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XSd2t d2 ten v1n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSd2u d2 tenb v1n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17 ps=17

* TEST-MODE SHUNT
* About 5.5 kohm across V1, near Gm2'/1.6 (caps bench at ss, tt and ff)
XSh v1p v1n ten tenb vdd vss shunt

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

* COMMON-MODE DAMPING
* OTA1 and OTA3 each invert the common mode, so V1 and Vout close a positive ring through their
* source nodes, which took the loops below 30 deg at ss once C1 lost its MIM. At each node a diode
* pair and a cross-coupled pair share one source node, so their currents cancel differentially and
* add in common mode. The PMOS capacitor holds that node above a few MHz and the tail sets it at
* DC, so the damping acts near the loops' crossover and leaves their gain at DC. The PMOS sources
* return the tails' current, so V1 and Vout carry no DC load.
XQdap v1p v1p cdx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQdan v1n v1n cdx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQcap v1p v1n cdx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQcan v1n v1p cdx vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQta cdx ibias1 vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=5 ad=6.96 as=6.96 pd=50.9 ps=50.9
XQka vdd cdx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=20 ad=29 as=29 pd=211.6 ps=211.6
XQsap v1p cpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQsan v1n cpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Long devices at a third of the current at Vout, where the swing is twice V1's. The short ones of
* V1 cost 8 dB of IM3 there, through their drains' Vds in the cross-coupled pair.
XQdbp outp outp cdy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQdbn outn outn cdy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQcbp outp outn cdy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQcbn outn outp cdy vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQtb cdy ibias1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XQkb vdd cdy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=20 ad=29 as=29 pd=211.6 ps=211.6
XQsbp outp cpq vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=2 ad=0.386 as=0.386 pd=3.24 ps=3.24
XQsbn outn cpq vdd vdd sky130_fd_pr__pfet_01v8 w=1.33 l=2 ad=0.386 as=0.386 pd=3.24 ps=3.24

* 6 uA from OTA1's bias diode
XQb cpq ibias1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XQp cpq cpq vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CAPACITORS
* C1 is what the OTAs, switches, quads and wiring put on V1, 1.46 pF a side at tt with no MIM.
* C2 is a PMOS in inversion to vdd, so neither node holds a MIM and the cap corners leave Q alone.
* W 115 gives Q 0.73 at the trimmed code at tt (two-pole fit, extracted core).
XC2p vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=115 l=1 nf=23 ad=33.4 as=33.4 pd=240 ps=240
XC2n vdd outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=115 l=1 nf=23 ad=33.4 as=33.4 pd=240 ps=240
.ends biquad_core

.subckt shunt v1p v1n ten tenb vdd vss

* Poly halves with the gate between them at V1's common mode, where it carries no differential signal
XRp v1p rp vss sky130_fd_pr__res_high_po w=1 l=7
XRn v1n rn vss sky130_fd_pr__res_high_po w=1 l=7
XSn rp ten rn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17 ps=17
XSp rp tenb rn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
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
.ends recovery
