tafbiquad latch: common-mode state after a supply ramp, filter and test mode, for mismatch samples
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=64
.param mode=0

Vdd vdd 0 pwl(0 0 1u {vdd})
Vten ten 0 pwl(0 0 1u {mode*vdd})
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
* Gear integration takes the test-mode oscillation in larger steps, in 23% less time. Over all 250
* samples it gave the same worst split as the trapezoidal rule (173.10 mV, sample 246).
option method=gear
save v(inp) v(inn) v(outp) v(outn) v(xboard.xdut.vn1) v(xboard.xdut.vn3)

* SPLIT BETWEEN V1 AND VOUT
* V1 and Vout share one common mode in both modes, because OTA1 and OTA3 are alike and vnref
* sets both. A latch parts them by 0.5 V or more, and mismatch alone by up to 0.12 V at ss. The
* figure is the larger mean split over the last 200 ns of either ramp, 3 us after the ramp ends,
* because a soft latch forms at the end of the ramp and can take 2.5 us to break and settle.
alterparam mode = 0
reset
tran 5n 4u
let split = abs(v(inp) + v(inn) - v(outp) - v(outn))/2
let sense = v(xboard.xdut.vn1) - v(xboard.xdut.vn3)
meas tran split_filter avg split from=3.8u to=4u
meas tran sense_filter avg sense from=3.8u to=4u
set split_filter = "$&split_filter"
set sense_filter = "$&sense_filter"

alterparam mode = 1
reset
tran 5n 4u
let split = abs(v(inp) + v(inn) - v(outp) - v(outn))/2
let sense = v(xboard.xdut.vn1) - v(xboard.xdut.vn3)
meas tran split_test avg split from=3.8u to=4u
meas tran sense_test avg sense from=3.8u to=4u

let split_mv = 1e3*max($split_filter, split_test)
let sense_filter_mv = 1e3*$sense_filter
let sense_test_mv = 1e3*sense_test
print split_mv sense_filter_mv sense_test_mv
.endc
.end
