tafbiquad power: supply power in filter mode
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128

Vdd vdd 0 {vdd}
Vten ten 0 0
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
save v(vdd) i(Vdd)
tran 1n 2u
let pw = -1000*v(vdd)*i(Vdd)
meas tran p_mw avg pw from=1.5u to=2u
.endc
.end
