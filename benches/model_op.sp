tafbiquad model_op: common modes of V1 and Vout and the sense nodes, filter mode, one trim code
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128

Vdd vdd 0 {vdd}
Vten ten 0 0
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
op
let v1_cm = (v(inp) + v(inn))/2
let out_cm = (v(outp) + v(outn))/2
let vn1 = v(xboard.xdut.vn1)
let vn3 = v(xboard.xdut.vn3)
echo "v1_cm = $&v1_cm"
echo "out_cm = $&out_cm"
echo "vn1 = $&vn1"
echo "vn3 = $&vn3"
.endc
.end
