Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations named in each entry.

Common-mode latch at power-up
-----------------------------

- **Seen:** a plain operating point and a 1 us supply ramp of the core with ideal bias currents
  both ended with V1 near vdd and Vout near ground (V1 at 1.68 V at tt).
- **Cause:** once a node leaves the tails' window, OTA1 and OTA3 act as two inverters on the
  common mode. The low node drags the input pair's sources with it, so vn1 or vn3 reads the
  wrong capacitor, and the amplifiers steer only a quarter of each PMOS tail, which cannot pull
  a starved input pair back.
- **Attempt 1:** PMOS clamps on V1 and Vout with their gate two PMOS diodes below vdd, biased
  at 1 uA. The ramp still latched (V1 at 1.55 V at tt, 1.21 V at ss, 1.84 V at ff).
- **Attempt 2:** cross clamps, a PMOS from each node to ground gated by the node on the same side
  of the other capacitor. tt and ff recovered in both modes. ss, -40 C still latched with V1 at
  1.07 V and Vout at 26 mV, at W/L 4 and at W/L 16.
- **Attempt 3:** NMOS cross clamps added, pulling the low node up from vdd. ss still latched, now
  with V1 at 1.065 V and Vout at 0.35 V, a separation close to the clamps' threshold at -40 C.
- **Fix:** high clamps added, which pull any node above vdd less one VSG of a narrow PMOS
  diode down. With both sets the core recovers at tt, ss and ff, in filter and test mode, from
  the ramp and from both forced latched states (core with ideal bias currents, scratch runs).
  Neither set alone does. The startup bench now forces both latched states on the whole circuit
  and holds filter mode to one shared common mode at V1 and Vout.
- **Later:** the high clamps were replaced by a detector on the sense nodes, because mismatch
  samples at ss still latched (next entry).

Common-mode latch under mismatch
--------------------------------

- **Seen:** the latch bench (a 1 us supply ramp in filter mode and one in test mode, with the
  split between V1 and Vout averaged 3 us after the ramp) on the first circuit at ss, 250
  mismatch samples. Five latched in filter mode (samples 59, 97, 125, 181 and 201) and 52 in test
  mode, those five among them. Every one sat with V1 high and Vout low, 0.52 to 0.64 V apart,
  with vn1 - vn3 at 0.34 to 0.38 V and vn3 near 0 V. Samples that did not latch kept the split
  under 80 mV.
- **Cause:** the cross clamps need about 0.6 V between V1 and Vout at -40 C, and the high clamps
  act only above vdd - 0.65 V. These latches sit with V1 near 1.05 V and Vout near 0.35 V, inside
  both thresholds.
- **Attempt 1:** a detector on vn1 - vn3, filtered, driving NMOS pull-downs on whichever
  capacitor was high, with both clamp sets removed. In scratch runs of the latch deck, samples 5,
  6, 59 and 125 then latched hard with V1 at 1.5 V and Vout at 0 V. There both vn sit at ground,
  where the detector sees no difference.
- **Attempt 2:** the same pull-downs with the cross clamps back. Samples 6 and 59 relaxed between
  the two soft latches every 0.75 us (V1 between 0.53 and 1.1 V), because a pull-down keeps
  acting for a filter time constant after the nodes cross (scratch runs).
- **Fix:** the detector now closes two NMOS switches that tie V1 to Vout on each side, which
  cannot drive the nodes past each other. The cross clamps stay for the hard latch, and the high
  clamps are gone. The filter is two 267 kohm poly resistors into a 0.45 pF MIM between the
  detector's gates, a differential pole near 660 kHz at ss. Swept alone at nominal, the detector
  fires at vn1 - vn3 of +192 and -209 mV at ss, +239 and -348 mV at tt, and +294 and -641 mV at
  ff. On the same 250 samples at ss the latch bench gives at most 119 mV (sample 67, test mode),
  and at tt and ff (40 samples each) at most 67 mV. The startup bench gives 1.83 us at ss,
  1.42 us at tt and 1.17 us at ff, the noise bench 8.47 pA/rtHz at ff, and the trim bench at tt
  code 61 with 50.76 MHz at the middle code.
- **Off in operation:** with test mode oscillating at tt (0.32 V peak at Vout, nominal) vn1 - vn3
  stays at 9 mV and the switch gate at 48 mV. With two tones of 33 uA at ss, code 7, they stay
  at 31 mV and 32 mV.
- **Still thin:** sample 67 at ss settles in test mode with vn3 74 mV below vnref and a 119 mV
  split, because OTA1's common-mode amplifier has reached the end of its range. It holds there
  to the end of an 8 us run with the switch gate at 47 mV, so it is not a latch, but it shows how
  little authority the quarter steering keeps at ss.
- **Operating points:** the offset bench at ss (5 samples) still needs ngspice's transient
  fallback for one of its ten operating points (sample 5, code 0), against two for the first
  circuit. Raising itl1, gminsteps or srcsteps did not change it. No run of the latch bench
  needed the fallback, on either circuit.

Common-mode loop margin at the first capacitor
----------------------------------------------

- **Seen:** the cmloop bench gave 42 deg at V1 in filter mode at tt, against 50 deg.
- **Cause:** the steering devices (W 60, L 1) and their diode put about 1 pF on pctl, driven by a
  5 uA diode, so pctl had a pole near 13 MHz, where the V1 loop (steered by two amplifiers)
  crosses unity.
- **Fix:** steering devices and diode at L 0.5 with half the width. The margin is now 67 deg at
  V1 and 76 deg at Vout at tt (cmloop bench, tt).

Common-mode error at ss
-----------------------

- **Seen:** at ss, -40 C the whole circuit settled with vn 36 mV below vnref, and OTA3's NMOS tail
  kept 0.5 mV of saturation margin at the two-tone peak (im3 bench, ss).
- **Cause:** the amplifier's reference device drained straight to ground while the sensing device
  drained into the diode, so their Vsd differed by 0.6 V. At L 0.5 that made a systematic offset.
- **Fix:** a matching diode on the reference device's drain. vn now sits 14 mV below vnref at ss
  and the tail keeps 7.8 mV, which is still short (headroom window 1 in the design review).

Test mode at the corners
------------------------

- **Seen:** no oscillation at ss (a 20 uA kick decays), a 1377 ns start and a 6.1% count error at
  ff, and fosc of 0.78 of the cutoff at tt (testmode bench at each corner).
- **Cause:** OTA2 at a quarter current keeps 0.58 of the full Gm and saturates at 15 uA, so the
  oscillation grows until OTA1 and OTA3 compress, and fosc then depends on the corner. At ss the
  lowest codes give the largest triode resistance, whose lead damps the start.
- **Fix:** none yet. The rows stand in signoff/pending.

Cutoff off centre at the middle code
------------------------------------

- **Seen:** the trim bench gave 53.75 MHz at code 64 at tt, with 50 MHz at code 48.
- **Cause:** the capacitors were sized before the parasitics of the clamps and of the bias
  wiring were known.
- **Fix:** MIMs of 18.1 um and 24.4 um square instead of 17 um and 23 um. The trim search at tt now
  lands on code 63 to 65.

Bias DAC
--------

- **Kit bins that stop the run:** some width and finger combinations of pfet_01v8 and
  nfet_01v8 (for example w=4 l=4 nf=4, or w=4 l=1 nf=4 for the NMOS) fail the model's parameter
  check and abort ngspice. The DAC uses unit fingers of 1 um, with the 4-unit PMOS group split in
  two instances.
- **vnref moved with the code:** the P DAC's tune units sat at vtune_p while its dump units sat at
  the VP copy, so its output conductance moved vnref by 10 mV over the code range. The dump
  currents now pass through copies of the tune diodes, which leaves 2 mV.
- **Replica current 16% low:** the P DAC's reference came from its own 2.5 uA mirror leg. Both DACs
  now hang on one reference line.
- **NMOS tail margin at ss:** with vnref at 0.186 V the NMOS tail kept 0.126 V. The vnref triode
  went from L 2 to 2.05 um, which gives 0.131 V.

Comparator
----------

- **Filter-mode clamp leaked 12 uA:** with the first stage pulled low, current ran from the
  clamped mirror through one input device into the tail and back through the other. The first
  stage is now clamped high, and a NAND with the enable keeps osc low.
- **Tail starved at ss:** the first pair at L 0.15 had a threshold of 0.70 V at ss, -40 C, and
  its tail sat at 5 mV with a 0.62 V input common mode. The pair now uses L 0.5 like the OTA
  inputs, and its tail keeps 0.18 to 0.22 V over corners.

Measurement code
----------------

- **Count factor file unreadable:** the generator wrote the factor as a NumPy scalar's repr,
  which its own loader rejected. It now writes a plain float, and the command-line test covers
  the round trip.
