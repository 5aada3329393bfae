.subckt level_loop v1p v1n ibias1 ibias2 vnref test_en vdd vss

* ENABLE BUFFER
XBi1 tenb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBi2 tenb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBi3 ten tenb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBi4 ten tenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* BIAS
* Mirrored from OTA1's bias diode (10 uA in W 20), through a switch that opens in filter mode
XMb1 pbn ibias1 nsw vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
XSb1 nsw ten vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb2 pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XSb2 pbn ten vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* V1 COMMON MODE
* About 100 kohm from each side, so the load across V1 is 5 uS against the shunt's 180 uS
XSm1 v1p ten rm1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSm2 v1n ten rm2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSm3 v1p tenb rm1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSm4 v1n tenb rm2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRm1 rm1 m vss sky130_fd_pr__res_high_po w=0.35 l=90
XRm2 rm2 m vss sky130_fd_pr__res_high_po w=0.35 l=90

* RECTIFIER AND REPLICA
* Followers in weak inversion at 0.25 uA each. The pair's source r rises by about n UT ln I0(a / n UT)
* for a swing of 2a at V1, and the replica at V1's common mode does not. The replica is two followers
* like the pair's on a tail like its own, so r and q sit level at zero amplitude. Bodies on the
* sources (deep n-well). In filter mode the tails are off and r, q float together above V1. Tied to
* ground, r and q would turn the followers on.
XMr1 vdd v1p r r sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr2 vdd v1n r r sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq1 vdd m q q sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq2 vdd m q q sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* L 4 tails, because their mismatch moves r against q
XMtr r ibias1 nsw vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMtq q ibias1 nsw vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCr r vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCq q vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XSrq r tenb q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ERROR AMPLIFIER
* Two stages, so o rests at ground at zero amplitude, 0.15 V or more below vnref at every corner,
* and the threshold is the first pair's 7:6 ratio alone (7 to 9 mV of r above q). The pair, the
* mirror and the followers are sized for that threshold to stand about two sigma of the loop's own
* offset clear of zero. XCo and XRz from o back to o1 make the integrator and the zero that the
* amplitude's own integration needs.
* XCp holds the loop's gain low at the common-mode loops' crossover, near 16 MHz, because r and q
* do not cancel V1's common mode there.
XMe pe pbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMa1 da q pe pe sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=13.9 as=13.9 pd=103 ps=103
XMa2 o1 r pe pe sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=14 ad=16.2 as=16.2 pd=119 ps=119
XMl1 da da vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMl2 o1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Second stage at 5 uA from XMol
XMo o o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=1.16 pd=10.3 ps=10.3
XMol o pbn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XRz o1 z vss sky130_fd_pr__res_high_po w=0.35 l=63
XCo z o sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XCp o vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XSo o tenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* o1 waits at OTA1's bias voltage in filter mode, on the side where the start finds it. Held at
* vdd it would feed the pair from its drain.
XSo1 o1 tenb ibias1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OTA2 TEST-MODE CURRENT
* 25 uA is taken from OTA2's bias node and up to 100 uA put back, steered by o against vnref. At
* zero amplitude o rests at ground and the start gets nearly all of it. Standard-Vt steering
* devices keep tp high enough for XMi1, whose drain sits near OTA2's bias voltage.
XMsp nd pbn vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6
XMsd nd nd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
XMs ibias2 nd vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=10 ad=14.5 as=14.5 pd=105 ps=105
XSnd nd tenb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMit tp pbn vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=20 ad=29 as=29 pd=208.6 ps=208.6
XMi1 xi o tp tp sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169 ps=169
XMi2 vss vnref tp tp sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=169 ps=169
XSi xi ten ibias2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17 ps=17

* FREQUENCY TRACKING
* Two capacitors across V1 in test mode only, each behind an NMOS channel. The filter's Q follows
* the OTAs' phase lead at the cutoff, which falls when hot, and the level loop cancels that lead in
* test mode, so without them the count reads up to 4% low against the cutoff when hot, slow or at
* the low supply. There the channels' resistance rises and takes the capacitors off C1. In filter
* mode the channels and ties are off, and only the bottom plates' junctions load V1.
XCt1p a1 v1p sky130_fd_pr__cap_mim_m3_1 w=18.71 l=18.71
XCt1n b1 v1n sky130_fd_pr__cap_mim_m3_1 w=18.71 l=18.71
* Gate at ten, so it rises hot, slow and at the low supply. L 3 holds it at 1.3 to 4 times 1/wC,
* where the capacitor's share falls nearly as 1/R squared.
XRt1 a1 ten b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCt2p a2 v1p sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
XCt2n b2 v1n sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81
* Near weak inversion, so it rises mostly with temperature. Twice its diode, near 1/wC at tt.
XRt2 a2 g2 b2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=2.9 pd=23 ps=23
* 1 uA, a fifth of XMb2
XMg2 g2 pbn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDg2 g2 g2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=1.45 pd=12.9 ps=12.9
* DC ties, long so they stay well above the channels
XTa1 a1 ten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTb1 b1 ten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTa2 a2 ten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTb2 b2 ten vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* WIRE LOADS
Cw_r r vss 3f
Cw_q q vss 3f
Cw_m m vss 3f
Cw_o o vss 3f
Cw_o1 o1 vss 3f
Cw_pbn pbn vss 5f
Cw_tp tp vss 5f
Cw_xi xi vss 5f
Cw_nd nd vss 3f
Cw_a1 a1 vss 5f
Cw_b1 b1 vss 5f
Cw_a2 a2 vss 5f
Cw_b2 b2 vss 5f
Cw_g2 g2 vss 2f
.ends level_loop
