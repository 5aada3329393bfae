tafbiquad startup: supply ramp, and recovery from both latched common-mode states
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128
.param mode=0
.param force=0

Vdd vdd 0 pwl(0 0 1u {vdd})
Vten ten 0 pwl(0 0 1u {mode*vdd})
XBoard inp inn outp outn ten osc vdd board

* LATCH FORCING
* With force = 1 the bench drives V1 to vdd and Vout to ground from 1.2 to 1.6 us, with -1 the
* reverse, then lets go.
Ipushp 0 inp pwl(0 0 1.2u 0 1.21u {force*300u} 1.6u {force*300u} 1.61u 0)
Ipushn 0 inn pwl(0 0 1.2u 0 1.21u {force*300u} 1.6u {force*300u} 1.61u 0)
Ipullp outp 0 pwl(0 0 1.2u 0 1.21u {force*300u} 1.6u {force*300u} 1.61u 0)
Ipulln outn 0 pwl(0 0 1.2u 0 1.21u {force*300u} 1.6u {force*300u} 1.61u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn)
foreach m 0 1
  alterparam mode = $m
  alterparam force = 0
  reset
  tran 2n 6u
  let v1_cm = (v(inp) + v(inn))/2
  let vout_cm = (v(outp) + v(outn))/2
  wrdata ramp_{$m}.txt v1_cm vout_cm
  foreach f 1 -1
    alterparam force = $f
    reset
    tran 2n 6u
    let v1_cm = (v(inp) + v(inn))/2
    let vout_cm = (v(outp) + v(outn))/2
    wrdata forced_{$m}_{$f}.txt v1_cm vout_cm
  end
end
.endc
.end
