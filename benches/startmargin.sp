tafbiquad startmargin: test-mode start margin with Vout live, from a two-port at V1 and OTA2's output
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128

Vdd vdd 0 {vdd}
Vten ten 0 {vdd}
XBoard inp inn outp outn ten osc vdd board

* PROBES
* Differential AC current into V1 and into OTA2's output ahead of the crossing gates, one pair at a
* time. The two-port's non-reciprocal part is OTA2's transadmittance alone, so scaling it by k in
* the determinant gives the Gm that puts the poles on the jw axis with every other load in place.
* The probes name OTA2's output nets, so a drawn core must label o2p and o2n.
Iv1p 0 inp dc 0 ac 0
Iv1n 0 inn dc 0 ac 0
Io2p 0 xboard.xdut.xcore.o2p dc 0 ac 0
Io2n 0 xboard.xdut.xcore.o2n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn xboard.xdut.xcore.o2p xboard.xdut.xcore.o2n

* V1 DRIVEN
alter iv1p acmag = 1
alter iv1n acmag = -1
ac dec 400 5meg 300meg
let v1 = v(inp) - v(inn)
let o2 = v(xboard.xdut.xcore.o2p) - v(xboard.xdut.xcore.o2n)
wrdata margin_v1.txt v1 o2

* OTA2 OUTPUT DRIVEN
alter iv1p acmag = 0
alter iv1n acmag = 0
alter io2p acmag = 1
alter io2n acmag = -1
ac dec 400 5meg 300meg
let v1 = v(inp) - v(inn)
let o2 = v(xboard.xdut.xcore.o2p) - v(xboard.xdut.xcore.o2n)
wrdata margin_o2.txt v1 o2
.endc
.end
