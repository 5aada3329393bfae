tafbiquad testmode: oscillation started from noise, read by the counter
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128
.param noise=10e-12

Vdd vdd 0 {vdd}
Vten ten 0 pwl(0 0 0.5u 0 0.501u {vdd})
XBoard inp inn outp outn ten osc vdd board

* START NOISE
* Seeded Gaussian current across the mixer pins with the measured input noise density over the
* 500 MHz bandwidth of its 1 ns samples. Nothing else kicks the oscillator.
Inoise inn inp dc 0 trrandom(2 1n 0 {noise*sqrt(0.5/1n)} 0)

* TESTER PINS
Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
Rclk clk_src clk 50
Cclk clk 0 200f
Vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
Rrst rst_src rst_n 1k
Crst rst_n 0 100f
Vstart start_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
Rstart start_src start 1k
Cstart start 0 100f

* COUNTER
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.model counter d_cosim simulation="build/cosim/osc_counter_cosim.so" delay=100p
Ain [start rst_n osc clk] [start_d rst_n_d osc_d clk_d] to_logic
Acounter [start_d rst_n_d osc_d clk_d] [done_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] counter
Aout [done_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] [done q7 q6 q5 q4 q3 q2 q1 q0] to_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(outp) v(outn) v(osc) v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* A 0.2 ns step gives 130 points a period. At tt it moved fosc by 0.01% and V1 by 0.03% against
* 0.1 ns, with the same count, in two thirds of the time.
tran 0.2n 4.4u 0 0.2n
let vout = v(outp) - v(outn)
wrdata vout.txt vout
let v1 = v(inp) - v(inn)
wrdata v1.txt v1
wrdata osc.txt v(osc)
wrdata count.txt v(done) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
