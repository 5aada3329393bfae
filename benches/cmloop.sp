tafbiquad cmloop: common-mode loop gain at each link, filter and test mode
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128
.param mode=0

Vdd vdd 0 {vdd}
Vten ten 0 {mode*vdd}
XBoard inp inn outp outn ten osc sense_v1 sense_out link_v1 link_out vdd board_open

* TIAN PROBES
* Each loop broken between the vn that senses it and the amplifiers it steers
Vprobe_v1 sense_v1 link_v1 dc 0 ac 0
Iprobe_v1 0 sense_v1 dc 0 ac 0
Vprobe_out sense_out link_out dc 0 ac 0
Iprobe_out 0 sense_out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach m 0 1
  alterparam mode = $m
  reset
  alter @vprobe_v1[acmag] = 1
  ac dec 40 10k 3g
  wrdata v1_{$m}_v.txt i(vprobe_v1) v(sense_v1)
  alter @vprobe_v1[acmag] = 0
  alter @iprobe_v1[acmag] = 1
  ac dec 40 10k 3g
  wrdata v1_{$m}_i.txt i(vprobe_v1) v(sense_v1)
  alter @iprobe_v1[acmag] = 0
  alter @vprobe_out[acmag] = 1
  ac dec 40 10k 3g
  wrdata out_{$m}_v.txt i(vprobe_out) v(sense_out)
  alter @vprobe_out[acmag] = 0
  alter @iprobe_out[acmag] = 1
  ac dec 40 10k 3g
  wrdata out_{$m}_i.txt i(vprobe_out) v(sense_out)
  alter @iprobe_out[acmag] = 0
end
.endc
.end
