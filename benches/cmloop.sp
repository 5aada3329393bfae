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

* SETTLED TEST MODE
* A kick across V1 starts the oscillation, and o is then held at its settled level. Rhold is open
* until then.
Ikick inn inp dc 0 pulse(0 1u 5n 0.5n 0.5n 2n 1)
Vhold ohold 0 dc 0
Rhold xboard.xdut.xlevel.o ohold 1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Runs 0 and 1 are filter and test mode at their operating points. Once the oscillation settles
* the level loop holds OTA2 near its start current, far below its current at the zero-amplitude
* point of run 1, so run 2 breaks the loops once more there: o is held at its mean over the last
* 400 ns of a 2 us run, started from the test-mode operating point.
foreach m 0 1 2
  if $m < 2
    alterparam mode = $m
    reset
  else
    save v(inp) v(inn) v(xboard.xdut.xlevel.o)
    tran 0.5n 2u 0 0.5n
    let v1 = v(inp) - v(inn)
    meas tran o_early avg v(xboard.xdut.xlevel.o) from=1.2u to=1.6u
    meas tran o_late avg v(xboard.xdut.xlevel.o) from=1.6u to=2u
    meas tran v1_peak max v1 from=1.6u to=2u
    meas tran v1_trough min v1 from=1.6u to=2u
    set o_late = "$&o_late"
    set tranplot = $curplot
    setplot new
    let row = 0
    let o_early = {$tranplot}.o_early
    let o_late = {$tranplot}.o_late
    let v1_peak = {$tranplot}.v1_peak
    let v1_trough = {$tranplot}.v1_trough
    wrdata settled.txt o_early o_late v1_peak v1_trough
    setplot $tranplot
    alter @vhold[dc] = $o_late
    alter @rhold[resistance] = 1
    save all
  end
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
