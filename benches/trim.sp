tafbiquad trim: AC response at every trim code
.include cells/tafbiquad.spice
.include cells/bias_dac.spice
.include cells/comparator.spice
.include cells/level_loop.spice
.include benches/board.spice
.param code=0

Vdd vdd 0 {vdd}
Vten ten 0 0
Iin inn inp dc 0 ac 1
XBoard inp inn outp outn ten osc vdd board

* The supply as a vector of the control block, for the trim levels
.csparam supply={vdd}

.control
set num_threads=1
* Only the outputs are kept, because every analysis stays in memory as its own plot.
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* The code is set on the trim pins' sources with alter, not with alterparam and reset, because
* every reset parses the netlist again and the run grew to 3.7 GB over 256 codes.
let c = 0
while c < 256
  let k = 0
  let weight = 1
  while k < 8
    let bit = supply*(floor(c/weight) - 2*floor(c/(2*weight)))
    set kk = "$&k"
    alter @v.xboard.xpins.vtrim{$kk}[dc] = bit
    let k = k + 1
    let weight = 2*weight
  end
  ac dec 50 1meg 300meg
  let vout = v(outp) - v(outn)
  set cc = "$&c"
  wrdata trim_{$cc}.txt vout
  let c = c + 1
end
.endc
.end
