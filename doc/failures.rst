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

Trim span at the crossings
--------------------------

- **Seen:** the first circuit's cutoff ran from 32.2 MHz at code 0 to 61.7 MHz at code 127 at tt
  (trim bench, tt), a span of 1.92. The design review's runs at the crossings of passives against
  transistors (finding F1) gave 54.9 MHz at code 0 at ss, -40 C, 1.62 V with low passives and
  44.3 MHz at code 127 at ff, 85 C, 1.98 V with high passives.
- **Cause:** itune ran from 51 to 178 units, so Gm, which goes about as sqrt(itune), spanned
  less than a factor of 2, while the corners and crossings alone need about 2.4.
- **Attempt 1:** seven bits with a fixed group of 18 units and one long replica diode (1.4 by
  12 um). At 1.8 uA the diode sat in weak inversion at tt and ff, the N triode read 24.7 kohm at
  ff against 4.9 kohm at ss, and code 0 gave 24.9, 15.7 and 10.5 MHz at ss, tt and ff (scratch
  runs of the whole circuit at codes 0, 1, 2, 64, 126 and 127).
- **Attempt 2:** seven bits, fixed group 18, replica diodes as stacks at the triodes' length. The
  P DAC ran out of headroom from code 64 on (vtune_p below 0.1 V at tt), the lowest step was
  3.6% at ff, and code 0 at ss with low passives against code 127 at ff with high passives left a
  ratio of 0.88 where the window needs 0.83 or less. A smaller fixed group widens the span only
  by raising the lowest step, so seven bits cannot hold 3%.
- **Attempt 3:** eight straight bits with a fixed group of 24 to 28 units. The span and steps fit,
  but with Gm near sqrt(itune) the upper half of the codes moved the cutoff by only 1.2 to 1.3
  at tt, so code 128 at tt sat at or above the top code at ff with high passives (ratio 1.01 to
  1.03), and the centre row and the ff crossing could not both be met.
- **Fix:** eight bits, a fixed group of 40 units, and hi groups that add twice the weight of bits
  0 to 6 once trim7 is set, so each code adds one unit below code 128 and three above it. The
  replica diodes are series stacks of L 1 um segments like the triodes. The trim bench lands on
  50.16 MHz at code 36 at ss, 50.02 MHz at code 108 at tt and 49.97 MHz at code 149 at ff, with
  the largest steps 1.61%, 1.49% and 1.82%, and the span from code 0 to 255 is 3.18, 3.04 and
  3.54. The crossings land on 49.81 MHz at code 16 (ss_low, code 0 at 40.5 MHz) and
  50.06 MHz at code 193 (ff_high, code 255 at 56.2 MHz), with the largest steps 1.68% and 1.86%
  (crossings configuration, trim bench). Code 128 gives 52.85 MHz at tt. At ss and tt the N DAC
  runs out of headroom in the top 15 codes, where the cutoff falls by up to 0.05% from one code to
  the next.

IM3 at ff after the trim change
-------------------------------

- **Seen:** with both triode halves at 3.6 by 1 um, IM3 was -38.9 dBc at ff (code 153) and
  -33.0 dBc at ss (code 38), against -51.8 and -35.1 dBc on the first circuit (im3 bench).
- **Cause:** at ff the P tune voltage runs out of headroom at high codes, so the N halves carried
  most of the degeneration at only 2.2 kohm, against 3.0 kohm on the first circuit at its ff code.
- **Fix:** N halves 3.2 um and P halves 5.6 um wide. IM3 is now -45.2 dBc at ff (code 149) and
  -36.7 dBc at ss (code 36). At ss OTA3's NMOS tail keeps 3.0 mV at the two-tone peak (7.8 mV on
  the first circuit), and at ff the PMOS inputs of OTA1 and OTA3 sit 93 and 60 mV into triode (91
  and 52 mV before), so both headroom windows stay open as they were (im3 bench).

Cutoff mismatch
---------------

- **Seen:** 30 samples at ss, -40 C, 1.62 V at code 0 spread the first circuit's cutoff by 10.4%
  (one sigma over the mean, fcmatch bench). The design review found the 500 trimyield samples
  spread over about 10 codes.
- **Cause:** we removed the mismatch of one group of devices at a time in scratch copies (the
  kit's mult parameter scales only the mismatch term). The DAC reference at W/L 5 and L 1 in weak
  inversion was worth about 6.6%, the common-mode amplifier 5.6%, the replica diodes (0.42 by
  1 um and 3 by 1 um) 4.1% and the DAC units about 3%. The triode halves were worth almost nothing.
- **Attempt 1:** DAC reference and mirrors at L 16, DAC units at L 8, replica diodes of 17 and
  35 um2, vnref triode of 40 um2 in three segments. The spread fell to 6.6% at code 64 (30
  samples, ss). With every other device held exact, the OTA input pairs and tails alone still
  give 5.7%, the common-mode amplifier alone 5.6%, the core's switches, clamps and shunt 3.2% and
  the whole bias DAC 2.4%. All of these act through the residual offset between each OTA's vn and
  vnref (about 13 mV one sigma), which enters the triode overdrive directly. The common-mode loop
  steers a quarter of the PMOS tail, so a current error dI in that loop moves vn by about
  2 n UT dI/I of the steered current.
- **Attempt 2:** the amplifier's NMOS mirror (XMda, XMdb, XMx) from 4 by 1 um to 8 by 2 um. The
  spread fell only to 6.2%, and pm_v1 at tt fell from 70.3 to 58.6 deg (cmloop bench). Reverted.
- **Status:** 7.0% at code 36, the code the trim search picks at ss (mismatch configuration,
  fcmatch bench, 30 samples), against 1.5%. The row stays pending. The next lever is the
  common-mode loop's accuracy (a larger steered share or a second gain stage), which sits outside
  the tune path.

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
