tafbiquad filter: passband and stopband tones through the trimmed filter
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128

Vdd vdd 0 {vdd}
Vten ten 0 0
Ipass inn inp dc 0 sin(0 10u 5meg)
Istop inn inp dc 0 sin(0 10u 150meg)
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.1n 1.4u 0 0.1n
let vout = v(outp) - v(outn)
wrdata filter.txt vout
.endc
.end
