tafbiquad fcmatch: cutoff at one fixed trim code
.include cells/tafbiquad.spice
.include benches/board.spice
* Code 64 is where the trim search lands at ss on the drawn core (trim bench, ss, extracted)
.param code=64

Vdd vdd 0 {vdd}
Vten ten 0 0
Iin inn inp dc 0 ac 1
XBoard inp inn outp outn ten osc vdd board

.control
set num_threads=1
ac dec 100 1meg 300meg
let vm = abs(v(outp) - v(outn))
let level = vm[0]/sqrt(2)
meas ac fc when vm=$&level fall=1
let fc_mhz = fc/1e6
echo "fc_mhz = $&fc_mhz"
.endc
.end
