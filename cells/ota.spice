* Current into outp is +Gm (v(inp) - v(inn)) / 2, so the integrator needs no crossing.
.subckt ota inp inn outp outn vn cm_in vnref ibias vtune_n vtune_p vdd vss bypass

* INPUT PAIRS
* Bodies tie to the sources (NMOS in deep n-well), which keeps VGS low enough for the stack at ss, -40 C.
* NMOS W/L 320 puts the input near weak inversion, gm about 1.3 mS at 60 uA.
XMn1 outn inp sn1 sn1 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=329 ps=329
XMn2 outp inn sn2 sn2 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=46.4 as=46.4 pd=329 ps=329
* PMOS W/L 200 at L 0.35: short L keeps its threshold low, the width buys 50 mV of VSG at ss
XMp1 outn inp sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=14 ad=20.3 as=20.3 pd=146 ps=146
XMp2 outp inn sp2 sp2 sky130_fd_pr__pfet_01v8_lvt w=70 l=0.35 nf=14 ad=20.3 as=20.3 pd=146 ps=146

* TRIODE DEGENERATION
* The N halves carry about three quarters of the Gm. The common-mode loops leave V1 and Vout some
* 15 mV off with mismatch, which moves the N overdrive one way and the P overdrive the other, and
* the cutoff at a fixed code holds still only while the P share is about the ratio of the P to the N
* overdrive. P at 4.5 um keeps that spread within 1.5% at ss. Balanced halves (N 2, P 12 um) gave
* -42.0 dBc of IM3 at ss but a 2.55% spread, and narrower ones ran out of trim range at ff, 85 C,
* 1.62 V. Bodies sit on the mid-nodes, which carry no differential signal, so the halves stay
* symmetric and vn, vp read the common mode.
XRn1 sn1 vtune_n vn vn sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1 ad=0.93 as=0.93 pd=7 ps=7
XRn2 sn2 vtune_n vn vn sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1 ad=0.93 as=0.93 pd=7 ps=7
XRp1 sp1 vtune_p vp vp sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.3 as=1.3 pd=9.6 ps=9.6
XRp2 sp2 vtune_p vp vp sky130_fd_pr__pfet_01v8_lvt w=4.5 l=1 ad=1.3 as=1.3 pd=9.6 ps=9.6

* NMOS TAILS
* 60 uA each from 10 uA at ibias, ratio 6 in 5 um fingers. W/L 120 keeps Vdsat near 60 mV at ss.
XMtn1 sn1 ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=34.8 as=34.8 pd=250 ps=250
XMtn2 sn2 ibias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=34.8 as=34.8 pd=250 ps=250
XMnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42 ps=42
XMnp pb ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42 ps=42

* PMOS TAILS
* Three quarters fixed (45 uA), one quarter (15 uA at balance) steered by the amplifier
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84 ps=84
XMtp1 sp1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=36 ad=52.2 as=52.2 pd=374 ps=374
XMtp2 sp2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=36 ad=52.2 as=52.2 pd=374 ps=374
XMsp1 sp1 pctl vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63 ps=63
XMsp2 sp2 pctl vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63 ps=63

* COMMON-MODE AMPLIFIER
* PMOS pair because cm_in and vnref sit near 0.2 V. A rise of cm_in cuts the steered current.
XMat ca pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84 ps=84
XMa1 da cm_in ca ca sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XMa2 db vnref ca ca sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=22 ps=22
XMda da da vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Dummy diode gives XMa2 the drain voltage of XMa1. With its drain at vss the pair's Vsd differed by
* 0.6 V, and at ss vn settled 36 mV below vnref (schematic sim, whole circuit at ss).
XMdb db db vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMx pctl da vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
* 5 uA diode, a third of each steered device. L 0.5 keeps the gate area on pctl small, which puts its
* pole near 50 MHz, well above the common-mode loops' unity gain (at L 1 it sat at 13 MHz, PM 42 deg).
XMpc pctl pctl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21 ps=21

* DEGENERATION BYPASS
* Shorts each pair's sources in test mode, so OTA2 runs as a plain pair that limits within a few
* n UT. 219 ohm (NMOS) and 659 ohm (PMOS) at ss, -40 C, 1.62 V against 5.4 and 8.3 kohm of 2/gm
* at OTA2's test-mode current (schematic op, code 64). The PMOS rises to 956 ohm at ff.
XBi1 bypass_b bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBi2 bypass_b bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBn sn1 bypass sn2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBp sp1 bypass_b sp2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3

.ends ota
