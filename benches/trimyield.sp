tafbiquad trimyield: trim search on one mismatch sample
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128

Vdd vdd 0 {vdd}
Vten ten 0 0
Iin inn inp dc 0 ac 1
XBoard inp inn outp outn ten osc vdd board

* The supply as a vector of the control block, for the trim levels. The code is set on the
* trim pins' sources with alter, because a reset parses the netlist again for every step.
.csparam supply={vdd}

.control
set num_threads=1
* Only the outputs are kept, because every analysis stays in memory as its own plot.
save v(outp) v(outn)

* BINARY SEARCH
* Smallest code whose cutoff reaches 50 MHz, cutoff rising with code. The response falls through
* its half-power level once, so the cutoff reaches 50 MHz exactly when the gain at 50 MHz is still
* at or above that level, and each step needs the response at 1 and 50 MHz only (ngspice's lin
* sweep of two points returns one, so three are asked for). Shell variables carry the search,
* because vectors stay behind in the plot of the analysis that made them.
set low = 0
set high = 255
while $high - $low > 1
  let code = floor(($low + $high)/2)
  set code = "$&code"
  let c = $code
  let k = 0
  let weight = 1
  while k < 8
    let bit = supply*(floor(c/weight) - 2*floor(c/(2*weight)))
    set kk = "$&k"
    alter @v.xboard.xpins.vtrim{$kk}[dc] = bit
    let k = k + 1
    let weight = 2*weight
  end
  ac lin 3 1meg 50meg
  let vm = abs(v(outp) - v(outn))
  let margin = vm[2] - vm[0]/sqrt(2)
  if margin < 0
    set low = $code
  else
    set high = $code
  end
end

* NEIGHBOUR CHECK
set best = $high
set best_error = 1e12
set best_fc = 0
foreach offset -1 0 1
  let code = $high + $offset
  set code = "$&code"
  if $code >= 0
    if $code <= 255
      let c = $code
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
      let vm = abs(v(outp) - v(outn))
      let level = vm[0]/sqrt(2)
      meas ac fc when vm=$&level fall=1
      let error = abs(fc - 50e6)
      if error < $best_error
        set best_error = "$&error"
        set best = $code
        set best_fc = "$&fc"
      end
    end
  end
end

let fc_mhz = $best_fc/1e6
let in_window = (fc_mhz >= 47.5) * (fc_mhz <= 52.5)
echo "code = $best"
echo "fc_mhz = $&fc_mhz"
echo "in_window = $&in_window"
.endc
.end
