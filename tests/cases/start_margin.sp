Start margin of an LC tank with a transconductor behind a series switch
* Ideal elements stand in for the core, since this deck only checks the two-port arithmetic.
* Tank at V1: 10 kohm, 1 uH and 10 pF (50.3 MHz). The stage drives o2, which has 20 kohm to
* ground and 1 kohm to V1, with 300 uS from V1. The pole reaches the axis at k = 0.5167 (margin 1.935).

* TANK
R1 v1 0 10k
L1 v1 0 1u
C1 v1 0 10p

* STAGE AND SWITCH
G2 0 o2 v1 0 300u
R2 o2 0 20k
Rs o2 v1 1k

* PROBES
Iv1 0 v1 dc 0 ac 1
Io2 0 o2 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 400 5meg 300meg
let z1 = v(v1)
let z2 = v(o2)
wrdata margin_v1.txt z1 z2
alter @iv1[acmag] = 0
alter @io2[acmag] = 1
ac dec 400 5meg 300meg
let z1 = v(v1)
let z2 = v(o2)
wrdata margin_o2.txt z1 z2
quit
.endc
.end
