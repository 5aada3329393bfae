tafbiquad ac: AC response at one trim code
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128

Vdd vdd 0 {vdd}
Vten ten 0 0
Iin inn inp dc 0 ac 1
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 300meg
let vout = v(outp) - v(outn)
wrdata ac.txt vout
.endc
.end
