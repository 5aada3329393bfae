tafbiquad noise: input-referred differential noise current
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
noise v(outp,outn) Iin dec 20 5meg 20meg
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
