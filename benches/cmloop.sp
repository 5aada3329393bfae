tafbiquad cmloop: common-mode loop gain at each link, filter and test mode
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128
.param mode=0

Vdd vdd 0 {vdd}
Vten ten 0 {mode*vdd}
XBoard inp inn outp outn ten osc vn1 vn3 cm1 cm23 vdd board_open

* TIAN PROBES
* V1 loop broken between OTA1's vn and the amplifiers of OTA2 and OTA3, Vout loop between OTA3's vn
* and the amplifier of OTA1
Vprobe_v1 vn1 cm23 dc 0 ac 0
Iprobe_v1 0 vn1 dc 0 ac 0
Vprobe_out vn3 cm1 dc 0 ac 0
Iprobe_out 0 vn3 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach m 0 1
  alterparam mode = $m
  reset
  alter @vprobe_v1[acmag] = 1
  ac dec 40 10k 3g
  wrdata v1_{$m}_v.txt i(vprobe_v1) v(vn1)
  alter @vprobe_v1[acmag] = 0
  alter @iprobe_v1[acmag] = 1
  ac dec 40 10k 3g
  wrdata v1_{$m}_i.txt i(vprobe_v1) v(vn1)
  alter @iprobe_v1[acmag] = 0
  alter @vprobe_out[acmag] = 1
  ac dec 40 10k 3g
  wrdata out_{$m}_v.txt i(vprobe_out) v(vn3)
  alter @vprobe_out[acmag] = 0
  alter @iprobe_out[acmag] = 1
  ac dec 40 10k 3g
  wrdata out_{$m}_i.txt i(vprobe_out) v(vn3)
  alter @iprobe_out[acmag] = 0
end
.endc
.end
