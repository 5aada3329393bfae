tafbiquad trim: AC response at every trim code
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=0

Vdd vdd 0 {vdd}
Vten ten 0 0
Iin inn inp dc 0 ac 1
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let c = 0
while c < 256
  alterparam code = $&c
  reset
  ac dec 50 1meg 300meg
  let vout = v(outp) - v(outn)
  set cc = "$&c"
  wrdata trim_{$cc}.txt vout
  let c = c + 1
end
.endc
.end
