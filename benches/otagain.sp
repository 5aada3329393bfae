tafbiquad otagain: integrator gain from V1 to Vout at low frequency, filter and test mode
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=64
.param mode=0

Vdd vdd 0 {vdd}
Vten ten 0 {mode*vdd}
Iin inn inp dc 0 ac 1
XBoard inp inn outp outn ten osc vdd board

* At 10 kHz the capacitors carry under 0.1 uS, so Vout/V1 is OTA1's Gm over the whole
* conductance at Vout: OTA1's own output, OTA3's and the comparator's inputs.
.control
set num_threads=1
foreach m 0 1
  alterparam mode = $m
  reset
  ac lin 1 10k 10k
  let gain = abs(v(outp) - v(outn))/abs(v(inp) - v(inn))
  let gain_db = db(gain)
  echo "gain_db_mode$m = $&gain_db"
end
.endc
.end
