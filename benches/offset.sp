tafbiquad offset: output offset at the lowest and highest trim code
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=0

Vdd vdd 0 {vdd}
Vten ten 0 0
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
op
let vos_low = 1000*(v(outp) - v(outn))
echo "vos_low_mv = $&vos_low"
alterparam code = 255
reset
op
let vos_high = 1000*(v(outp) - v(outn))
echo "vos_high_mv = $&vos_high"
.endc
.end
