* BENCH BOARD
.subckt board inp inn outp outn ten_src osc vdd
XDut inp inn outp outn iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 test_en osc vdd 0 tafbiquad
XPins iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd pins
Rten ten_src test_en 1k
Rmix inp inn 100k
Cnextp outp 0 200f
Cnextn outn 0 200f
Cosc osc 0 5f
* Starting guess for the operating point, not a held value: V1, Vout and the sense nodes near
* their values at ss. From all nodes at zero, Newton first finds the power-up latch (OTA3's vn at
* 0 V), which the recovery detector then has to pull it out of, and each operating point at ss took
* gmin or source stepping, about 3.5 s a point. With this guess each converges directly in about
* 0.5 s at every corner and crossing, to the same solution within the solver's tolerance.
* The OTAs' bias diodes (0.68 V) and vnref (0.19 V) are guessed too, at their ss values: without
* them one trim-yield sample of 500 at ss (sample 215, code 127) failed every stepping and took the
* transient fallback, and with the diodes alone ten samples still needed gmin or source stepping.
.nodeset v(inp)=0.7 v(inn)=0.7 v(outp)=0.7 v(outn)=0.7 v(xdut.vn1)=0.18 v(xdut.vn3)=0.18
+ v(xdut.ibias1)=0.68 v(xdut.ibias2)=0.68 v(xdut.ibias3)=0.68 v(xdut.vnref)=0.19
.ends board

* Same board around the top with its common-mode links cut (tafbiquad_open, made by the loop
* bench from the top netlist), so the loop bench can break them
.subckt board_open inp inn outp outn ten_src osc sense_v1 sense_out link_v1 link_out vdd
XDut inp inn outp outn iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 test_en osc vdd 0
+ sense_v1 sense_out link_v1 link_out tafbiquad_open
XPins iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd pins
Rten ten_src test_en 1k
Rmix inp inn 100k
Cnextp outp 0 200f
Cnextn outn 0 200f
Cosc osc 0 5f
* Starting guess as on the board above
.nodeset v(inp)=0.7 v(inn)=0.7 v(outp)=0.7 v(outn)=0.7 v(sense_v1)=0.18 v(sense_out)=0.18
+ v(xdut.ibias1)=0.68 v(xdut.ibias2)=0.68 v(xdut.ibias3)=0.68 v(xdut.vnref)=0.19
.ends board_open

* REFERENCE CURRENT AND TRIM PINS
* The trim code is the global parameter code.
.subckt pins iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd
Iref vdd iref 10u
Rref vdd iref 10meg
Vtrim0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vtrim1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vtrim2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vtrim3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vtrim4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vtrim5 t5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vtrim6 t6 0 {vdd*(floor(code/64)-2*floor(code/128))}
Vtrim7 t7 0 {vdd*(floor(code/128)-2*floor(code/256))}
Rtrim0 t0 trim0 10k
Rtrim1 t1 trim1 10k
Rtrim2 t2 trim2 10k
Rtrim3 t3 trim3 10k
Rtrim4 t4 trim4 10k
Rtrim5 t5 trim5 10k
Rtrim6 t6 trim6 10k
Rtrim7 t7 trim7 10k
.ends pins
