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
  ff, and fosc of 0.78 of the cutoff at tt (testmode bench at each corner). The new caps bench
  put C1 36% higher in test mode than in filter mode on that circuit (1186 and 1608 fF per side
  at tt, code 64).
- **Caps bench:** it drives each node pair with AC current in both modes, inverts the two-port
  and reads Im(Y)/w at 50 MHz per side. In a scratch copy with 100 fF added per side at V1 and
  50 fF at Vout, every C1 figure rose by 100.0 fF and every C2 figure by 50.0 fF (tt).
- **Cause:** OTA2 at a quarter current keeps 0.58 of the full Gm and saturates at 15 uA, so the
  oscillation grows until OTA1 and OTA3 compress, and fosc then depends on the corner. At ss the
  lowest codes give the largest triode resistance, whose lead damps the start. C1 moves between
  modes for four reasons: the gate-drain overlaps of OTA2's inputs bridge V1p and V1n only in test
  mode, OTA2's gates lose the bootstrap of its degeneration, OTA2's phase at 50 MHz reads as a
  capacitance of opposite sign in the two modes, and so does w Ron Cd of the crossing gates.
- **Attempt 1:** OTA2's degeneration bypassed in test mode (a switch across each pair's sources,
  added to the OTA), OTA2 at a quarter current, no shunt. The change of C1 grew to 66% at tt, 63%
  at ff and 131% at ss (caps bench, code 64). At ss, -40 C, 1.62 V the standard-Vt crossing gates
  sit at V1 = 0.73 V and are nearly off, and C1 read 3.0 pF in test mode already at 5 MHz.
- **Attempt 2:** LVT crossing gates (W 8), a bridge dummy (unbiased copies of OTA2's inputs,
  drains crossed the other way), a poly shunt of 8.8 kohm (two res_high_po halves with a gate
  between them), and C1's MIM cut from 18.1 to 10.5 um to give back the 370 fF the gates and
  the dummy add in filter mode. Start margins (negative over shunt conductance at V1, caps bench,
  code 64) of 2.54, 2.13 and 1.50 at ss, tt and ff. The testmode bench started in 67, 75 and 231 ns with fosc/fc
  of 0.910, 0.891 and 0.843 and 202, 247 and 114 mV peak differential at V1. OTA2's plain-pair Gm
  falls toward ff, which is hot, while the shunt's conductance rises there (res low), so the
  margin, the amplitude and fosc/fc followed the corner.
- **Attempt 3:** OTA2's test-mode tail fed two thirds from a UT/R reference (a 4:1 pair over a
  res_high_po), so its Gm follows the shunt's 1/R, with the shunt at about 5.3 kohm. fosc/fc read
  0.905, 0.883 and 0.841 at 138, 189 and 139 mV, but the start took 503, 457 and 435 ns. The
  oscillation only began 350 to 400 ns after test mode was asserted, while the reference's 2 uA
  start current charged its L 1 gates.
- **Attempt 4:** the reference at L 0.5, twice its current into OTA2's bias, and 19 times OTA2's
  diode joined in test mode, so 83% of OTA2's test-mode bias follows UT/R. Shunt of 5.5 kohm.
  Margins of 1.59, 1.60 and 1.44 at ss, tt and ff (caps bench at codes 41, 67 and 112, with the
  shunt removed in a scratch copy for the negative part: 492, 579 and 593 uS). The testmode
  bench gives the figures in the table below.
- **Attempt 5 (not kept):** a constant 30 uA drawn from OTA2's bias node in test mode, with three
  times the reference added, so the tail followed the corner more steeply (9.6, 16.3 and 25.2 uA
  at ss, tt and ff) and the margins became 1.33, 1.60 and about 1.6. fosc/fc read 0.890, 0.882
  and 0.843 with 41, 165 and 170 mV at V1, and the start at ss took 842 ns. fosc/fc at ff did not
  follow its amplitude, so the circuit went back to attempt 4.
- **Side runs (caps bench, tt):** crossing gates at W 40 cut the w Ron Cd term but added 370 fF
  to C1. The bridge dummy brought the change from 38.6% to 22.7% with those gates. A bootstrap
  dummy (four fifths of OTA2's NMOS input with its channel on vn2 in filter mode and shorted in
  test mode) brought the change to 3.9%, but C1 in filter mode rose to 1568 fF, more than the
  MIM can give back against 1.17 pF. OTA2 at an eighth of its current spread the negative
  conductance wider (248, 254 and 166 uS at tt, ss and ff).
- **OTA2's phase:** with its outputs into AC ground at 50 MHz (tt, code 67, scratch copy) OTA2 is
  435 uS at +0.7 deg in filter mode and 651 uS at -4.4 deg in test mode. The test-mode lag reads
  at V1 as about 160 fF, 14% of C1. It is not compensated yet.
- **Small-signal check:** an AC run in test mode (scratch, trimmed codes) puts the resonance at
  42.2, 40.5 and 40.3 MHz at ss, tt and ff, where the filter itself crosses -90 deg at 55.7, 51.9
  and 52.6 MHz. Against its own -90 deg the test mode sits at 0.757, 0.780 and 0.766, so most of
  the spread of fosc/fc comes from the filter's shape at each trimmed code and from the rise of
  fosc once it oscillates (7%, 9% and 4% above the small-signal resonance).

.. list-table:: Test mode after attempt 4, factor from make count-factor (testmode bench, schematic)
   :header-rows: 1

   * - Corner
     - Code
     - start_ns
     - fosc/fc
     - V1 (mV peak)
     - error_pct
     - C1 change (caps, code 64)
   * - ss
     - 41
     - 329
     - 0.902
     - 104
     - 2.28%
     - 40.0%
   * - tt
     - 67
     - 257
     - 0.881
     - 168
     - 0.09%
     - 36.7%
   * - ff
     - 112
     - 269
     - 0.841
     - 135
     - 3.66%
     - 39.2%

- **Attempt 6:** a gate-capacitance copy at V1 (NMOS LVT, W 120, L 0.5 a side) whose channel and
  body go to ground in filter mode and to its own gate in test mode, so it gives in filter mode what
  OTA2's unbootstrapped gates and its lag add in test mode. C1's fixed part rose to about 1.5 pF,
  so C1's MIM could not give it back. C1 settled near 1.69 pF at tt and C2's MIM went from 24.4 to
  22.8 um, which keeps code 64 at 51.5 MHz at tt (trim bench) with a peak of 0.4 dB. Caps bench
  figures are in the second table. fosc/fc became 0.871, 0.867 and 0.833 at ss, tt and ff, so ss
  now sits 0.5% above tt, but ff stays 3.9% below it and count_error reads 4.18% there (testmode
  bench). The C1 change is no longer the cause at ff: at the trimmed code it is -0.6%, and the loss
  at Vout (33 uS at ff, against about 410 uS of w0 C2) moves fosc by 0.3%.
- **Side runs for attempt 6 (caps bench, tt unless named):** the copy with its body on ground left
  207 fF at V1 in test mode, from its depletion and junctions, against none with the body on the
  channel. The copy gives 417 to 422 fF in filter mode at ss and tt, while what test mode adds
  without it is 492 fF at ss and 444 fF at tt and ff, so the residue follows OTA2 and not the copy.
  With C1's MIM at 2 um the common-mode capacitance at V1 in test mode fell to 600 fF and the V1
  loop's margin to 43.5 deg at tt (cmloop bench). At 10.5 um it read 49.5 deg at ss, at 12 um
  52.7, 55.0 and 60.5 deg at ss, tt and ff. The straight crossing gates at W 16 (not kept) added
  16 fF to C1 in filter mode and 32 fF in test mode at tt, so their Ron is not what lags OTA2.
- **Other rows after attempt 6 (schematic):** the trim bench at tt lands on code 58 at 50.10 MHz,
  with 51.46 MHz at code 64 and a largest step of 1.25%. The filter bench at ss gives 20.7 dB of
  rejection at code 28. The caps bench on the circuit before attempt 6 read -813 fF and -69 uS at
  V1 in test mode at ss, an operating point that attempt 6 does not show (1769 fF, -202 uS).
- **Where fosc/fc still moves:** the small-signal test-mode resonance (Im Z at V1 crossing zero,
  AC in test mode at the trimmed codes) is 41.2, 40.8 and 40.7 MHz at ss, tt and ff. The
  oscillation then rises 5.7%, 6.5% and 2.3% above it. OTA2's lag reads as about 160 fF at V1 with
  its small-signal Gm, but only in proportion to its Gm averaged over the cycle once it limits, so
  C1 falls as the oscillation grows and by less where the start margin is smaller (1.44 at ff). The
  copy equalizes C1 at small signal only. The remaining fix is a test-mode OTA2 without lag, which
  is not done yet.

.. list-table:: Test mode after attempt 6, factor from make count-factor (testmode and caps benches, schematic)
   :header-rows: 1

   * - Corner
     - Code
     - start_ns
     - fosc/fc
     - V1 (mV peak)
     - error_pct
     - C1 change, code 64 / trimmed
     - C2 change, code 64
   * - ss
     - 28
     - 499
     - 0.871
     - 131
     - 0.38%
     - +2.2% / +0.2%
     - 0.4%
   * - tt
     - 58
     - 299
     - 0.867
     - 163
     - 0.11%
     - -0.4% / -1.0%
     - 0.8%
   * - ff
     - 99
     - 328
     - 0.833
     - 129
     - 4.18%
     - +0.2% / -0.6%
     - 1.0%

- **Effect on the common-mode loops:** the smaller MIM leaves V1 less common-mode capacitance
  (682 against 925 fF per side at tt, caps bench), so the V1 loop crosses higher. Its margin fell
  from 68.2 to 62.0 deg in filter mode and from 67.4 to 53.9 deg in test mode at tt, with 67.0 and
  59.5 deg in test mode at ss and ff (cmloop bench), all above the 50 deg row.
- **Other rows after attempt 4 (schematic):** with less MIM and more device capacitance, C1 in
  filter mode at ss went from 0.91 to 1.03 of its tt value (caps bench, code 64), so the trim
  search at ss lands on code 41 instead of 7 (trim bench, cutoff 49.95 MHz), and the cutoff
  at code 64 falls from 74.0 to 55.4 MHz at ss and from 50.5 to 49.3 MHz at tt. Because IM3
  worsens with the code, the im3 bench at ss reads -30.1 dBc at code 41 against -35.1 dBc at
  code 7 before, with -41.2 dBc at tt. powerup is 1.82, 1.42 and 1.17 us at ss, tt and ff
  (startup bench), power 0.949 mW at tt and noise 8.53 pA/rtHz at ff.
- **Status:** osc_start is met at every corner. count_error misses at ff by 4.18% after attempt 6
  (3.66% after attempt 4). C1 now moves by -0.4% to +2.2% between modes at code 64 and C2 by under
  1%, against the plan's 1%. The spread of fosc/fc over the corners fell from 6.9% to 4.4%, but
  ff still lies 3.9% under tt, from the way OTA2's lag fades as the oscillation limits. The
  amplitude at V1 is above a third of OTA1's range (0.30 V in the design review, P1) at tt.

Test-mode start margin with Vout live
-------------------------------------

- **Seen:** the startmargin bench (AC in test mode at the trimmed code, Vout live) reads 1.33,
  1.34 and 1.23 at ss, tt and ff (codes 63, 101 and 140), and 1.31, 1.25 and 1.16 at ss_low,
  ff_high and ff_high_lv (a scratch copy of signoff/crossings.toml with the bench added), against
  1.4. The poles cross at 40.8 to 42.8 MHz. The earlier figures of 1.44 to 1.60 held Vout.
- **Bench:** the deck drives a unit differential AC current into V1 and then into OTA2's output
  ahead of the crossing gates, and the two-port's non-reciprocal part is OTA2's transadmittance g.
  Scaling g by k and solving det Y = 0 on the jw axis gives the critical k, and the margin is 1/k.
  On an LC tank behind an ideal stage and switch (tests/cases) it returns the hand answer, 1.935,
  within 0.1%.
- **Cause:** at the crossing OTA2 gives 294, 326 and 366 uS (differential) at ss, tt and ff and
  the loss is 217, 243 and 294 uS. Its own output conductance is 11 uS of that at ss and 39 uS at
  ff, where each PMOS input has 74 uS of gds, because its Vsd equals its VSG. Without that term
  g over the remaining loss is 1.43 at ss and 1.44 at ff, so the shunt's budget of 1.6 left too
  little for the loss at Vout, the lead and OTA2's own output.
- **Attempt 1:** OTA2's test-mode diode XMq from W 380 to 270, so the tail takes 0.41 of the bias
  node instead of 0.30. The margin became 1.72, 1.73 and 1.57 at ss, tt and ff and 1.69, 1.60 and
  1.48 at the crossings. With the count factor taken again at tt, fosc/fc read 0.869, 0.863 and
  0.809 at ss, tt and ff with 222, 275 and 243 mV at V1, and the count error at ff rose from 3.6%
  to 7.1% (testmode bench). osc_start fell to 376, 235 and 229 ns, and pm_v1_test read 53.1, 55.7
  and 60.5 deg at ss, tt and ff (cmloop bench, 53.1 deg at ss before).
- **Attempt 2:** XMq at W 290. The margin at ff_high_lv was 1.41, fosc/fc 0.864 at tt and 0.814
  at ff with 251 and 221 mV, so the count at ff stayed about 6% low.
- **Attempt 3:** attempt 1 with a level loop. Peak followers on V1 and on the shunt's midpoints,
  each held by 1 pF and 1 uA, drive a PMOS pair whose excess current over a dead zone is
  mirrored 40 times out of OTA2's bias node. The dead zone keeps the margin at zero amplitude
  (1.48 at ff_high_lv), but the followers give only about 30 mV for 190 mV at V1, so V1 settled at
  198 mV at tt and 193 mV at ff. fosc/fc read 0.860 and 0.819 and the count error at ff was 4.5%
  against a factor taken again at tt (testmode bench). The followers also loaded V1 in filter
  mode, which moved the trimmed code at ff_high_lv from 202 to 210.
- **What the attempts show:** the count error follows the amplitude at V1. As the oscillation
  grows, fosc/fc rises at tt (OTA2's lag fades) and falls at ff (OTA1 and OTA3 compress, headroom
  window 2). More margin with the present limiter means more amplitude, so the margin and
  count_error cannot both hold without a level loop that holds V1 near 100 mV at every corner.
- **Status:** the circuit stays as it was (XMq at W 380, no level loop) and start_margin stands in
  signoff/pending with 1.16 at ff_high_lv as the worst figure. A level loop needs a detector with
  more gain than the follower pair, for example a rectifying pair in weak inversion compared against
  a replica, and a dead zone that holds under mismatch.
- **Later:** the level loop of the next entry holds V1 near 80 mV with more test-mode Gm, and
  the margin now holds at ss, tt and ff.

Test-mode level loop
--------------------

The loop (cells/level_loop.spice, outside the drawn core) senses V1 and acts on OTA2's bias node
in test mode only. As first built it contained:

- a rectifier, two LVT followers with their gates on V1p and V1n and one source node r, held by
  0.2 pF, against a replica follower whose gate sits at V1's common mode (two 100 kohm poly arms
  behind transmission gates) and whose source q carries the same current density;
- an error amplifier, an LVT PMOS pair at 7:6 with a mirror load, whose output o integrates onto
  0.2 pF behind 200 kohm (the zero);
- a fixed 25 uA drawn from ibias2 and a 140 uA tail that o steers against vnref, either into
  ibias2 or to ground.

At zero amplitude o rests below vnref and most of the tail reaches OTA2's bias, which raises
OTA2's Gm for the start. Once the rectified shift of r outgrows the pair's offset, o rises and
takes the current back until the amplitude holds. The envelope of the oscillation integrates
OTA2's excess Gm, so the loop is an integrator around an integrator, and XRz gives the zero that
keeps it from ringing. In filter mode every tail is switched off, o is held at ground and the
injection is cut by a series switch, so the supply current at tt is unchanged to four digits
(operating point, whole circuit, tt), and the power bench reads 1.14 mW at tt. The loop adds
7.8 fF a side to C1 in filter mode, 2 fF of it the estimated wire to the core (caps deck, tt,
code 64, against the circuit without the loop).

- **Seen:** the first cut (a plain integrator on 0.39 pF, o steering a 50 uA NMOS pair that took
  current out of ibias2 against OTA1's bias voltage) overshot to 226 mV, collapsed to 18 mV and
  rose again to 63 mV within 2 us at tt (scratch transient of the testmode deck, code 129).
- **Attempt 1:** the actuator was changed to a PMOS pair that steers extra current into ibias2,
  so o starts inside the steering window instead of winding up from ground, and XRz was added.
  Standard-Vt PMOS in the error pair left its tail with 0.46 V at tt (VSG near 1.0 V), so the pair
  became LVT, and the standard NMOS mirror load left the reference side with 90 mV of Vsd, so it
  became LVT too. The loop then settled without bouncing, at 84 mV at tt.
- **Attempt 2:** two faults of the filter mode. The steering pair ran as a path from ibias2 through
  tp to ground with the tail off, which took OTA2's bias from 0.617 to 0.596 V and moved the
  trimmed code at tt from 129 to 111 (startmargin bench). A series switch now opens that path, and
  the operating point in filter mode matches the circuit without the loop. The followers, with
  their sources tied to ground, turned on and loaded V1, so r and q now float together.
- **Attempt 3:** at ss the entry into test mode lifts V1's common mode to 1.3 V for about 400 ns.
  The NMOS arms to m clipped at about 0.9 V, so r stood 400 mV above q, o wound up to 1.34 V and
  the oscillation only started 1.4 us after test mode was asserted (testmode bench, ss, 1495 ns).
  Transmission gates on the arms brought the start back to about 400 ns (scratch transient, ss).
- **Attempt 4:** the start margin at ff read 1.25 with a 60 uA tail and 1.41 with 140 uA and LVT
  steering devices (startmargin bench). Their source tp sat only 90 mV above the injected drain at
  ff, so the injecting side ran in triode and the start got 40% of the tail. Standard-Vt steering
  devices keep tp near 1.2 V, which gives 60 to 70% at zero amplitude at ss, tt and ff
  (operating points in test mode).
- **Side runs (scratch transients):** a 6:5 pair gave 95 mV at tt and 104 mV at ff, so the pair
  became 7:6. The amplitude follows the temperature, because the rectified shift goes with n UT.
  A 1:1 pair with L 2 devices, for more gain, left o at 0.39 V at tt with the injection mostly
  cut at zero amplitude (operating point), so it was not kept.
- **Attempt 5:** the cmloop bench then read 33.6, 36.8 and about 30 deg (printed as 388.6) for
  the V1 loop in test mode at tt, ff and ss, against 56.1, 64.6 and 49.99 deg before the loop,
  with the loop's crossing up from about 11 to 13 MHz. The bench breaks the common-mode link at
  the operating point, where OTA2 runs at its raised start current. A MIM on m made q follow V1's
  common mode more slowly than r does, and XRz passed the difference to o at full gain. The MIM
  on m was removed and 0.1 pF at o puts a pole near 8 MHz after the zero. The V1 loop in test mode
  now reads 45.5, 50.6 and 54.8 deg at ss, tt and ff, still below its former figures (cmloop,
  extracted core).
- **Attempt 6:** after the loop was merged with the rewired core the V1 loop in test mode read
  47.5 deg at ss (cmloop, extracted core). A smaller steering tail (XMit at 100 and 115 uA) gave
  47.6 and 47.5 deg, so the raised start current is not the cause. The common mode of V1 reaches
  o through r and q, which do not cancel it near the loops' crossover at 16 MHz. XCp at 14 by
  14 um instead of 7 by 7 um gives 53.9, 58.9 and 64.5 deg at ss, tt and ff, with pm_out_test at
  57.3, 64.5 and 71.7 deg. XCp at 20 um gave 56.0 deg at ss but overshot further before settling,
  so 14 um is kept. The amplitude settles by about 1.2 us, before the count gate opens at 1.5 us.
- **Attempt 7 (not kept):** the error pair at 8:7 instead of 7:6, for a lower threshold. V1 fell
  to 44.7 mV at ss and 97.8 mV at ff, 85 C, 1.62 V (count error 2.37% there), pm_v1_test was
  52.3 deg at ss, but the start margin at ff fell from 1.60 to 1.38, because o rests nearer vnref
  at zero amplitude (testmode, startmargin and cmloop benches, extracted core, scratch copy).
- **Attempt 8 (not kept):** attempt 7 with a 170 uA steering tail. The start margin at ff came
  back to 1.49 and pm_v1_test read 52.7 deg at ss, but V1 rose again to 107 mV at ff, 85 C,
  1.62 V. The loop's gain is finite, so the larger tail needs o further from vnref and a larger
  error at r. The pair stays at 7:6 with the 140 uA tail.
- **Stability:** the bench's V1 record (peak of each 200 ns window) rises to 156 mV at tt, 262 mV
  at ss and 142 mV at ff within 500 ns of test mode and falls without undershoot to its final
  level, which it holds within 2 mV from 1.2 us at tt and ff and 1.4 us at ss to the end of the
  4.4 us run (ff_high_lv: 164 mV, then 71 mV from 1.4 us). The count gate opens at 1.5 us.

.. list-table:: Test mode with the level loop, factor from make count-factor (testmode, startmargin
   and cmloop benches, extracted core)
   :header-rows: 1

   * - Corner
     - Code
     - start_margin
     - start_ns
     - fosc/fc
     - V1 (mV peak)
     - count, error_pct
     - pm_v1_test / pm_out_test (deg)
   * - ss
     - 79
     - 2.02
     - 480
     - 0.791
     - 54
     - 79, 0.93%
     - 45.5 / 64.5
   * - tt
     - 129
     - 2.03
     - 317
     - 0.783
     - 81
     - 78, 0.19%
     - 50.6 / 71.3
   * - ff
     - 163
     - 1.65
     - 329
     - 0.766
     - 92
     - 77, 1.70%
     - 54.8 / 76.2
   * - ff, 85 C, 1.62 V
     - 166
     - 1.63
     - 365
     - 0.759
     - 100
     - 76, 2.91%
     -
   * - ff_high_lv
     - 255
     - 1.28
     - 266
     - 0.773
     - 71
     - 74, 1.61%
     -

- **After the merge:** the table above came from the loop's own branch, before the core was
  rewired. On the merged circuit, with XCp at 14 um and the factor taken again at tt by make
  count-factor (1.3002), the benches read as below (extracted core). The ss and ff rows of the
testmode and startmargin benches are from the CI run of 1ef880f, the others from signoff sim at one
corner each.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Code
       - start_margin
       - start_ns
       - fosc/fc
       - V1 (mV peak)
       - count, error_pct
     * - ss
       - 65
       - 2.03
       - 289
       - 0.782
       - 54
       - 79, 2.66%
     * - ff
       - 149
       - 1.60
       - 241
       - 0.753
       - 89
       - 75, 2.65%
     * - ff, 85 C, 1.62 V
       - 144
       - 
       - 245
       - 0.749
       - 106
       - 74, 3.85%
     * - ss_low / ff_high / ff_high_lv
       - 44 / 174 / 210
       - 1.86 / 1.92 / 1.83
       - 
       - 
       - 
       - 

  At tt the same CI run gave code 110, start margin 2.03, 263 ns, fosc/fc 0.769, 81 mV and a count
  of 76 (1.05%). The start margins at the crossings are 1.83 or more.
- **Seen in review:** the independent review of the loop (design review, Review of the level
  loop, L1) ran the whole circuit in test mode on 20 mismatch samples at tt (schematic core). With
  o at vdd the loop left OTA2 11.2 uA at tt and 7.2 uA at ss, below its start (margins 0.865 and
  0.776). In seed 4 the offset of r against q lifted o at zero amplitude, V1 grew to 218 mV and
  decayed to 3 mV, and seed 18 fell to 22 mV and was still falling. osc_start had passed on such a
  record, because it was taken against the settled envelope.
- **Measurement:** the oscillation measurement now fails a record whose settled envelope is
  under a tenth of its peak or still moves by more than 20% over the last 20 periods, so a dying
  oscillation no longer passes osc_start (unit tests of the measurement).
- **Attempt 9 (not kept):** the fixed sink XMs from 25 to 12.5 uA, so the loop's floor on OTA2's
  current is about 3.4 uA higher at every o. The same decks for seeds 4 and 18 then held at 87 and
  96 mV. With the factor taken again at tt (1.2979), the benches read (extracted core, signoff sim at one corner each, scratch copy for ss,
  ff and ff, 85 C, 1.62 V):

  .. list-table::
     :header-rows: 1

     * - Corner
       - start_ns
       - fosc/fc
       - V1 (mV peak)
       - count
     * - ss
       - 267
       - 0.783
       - 62
       - 79
     * - tt
       - 249
       - 0.770
       - 94
       - 77
     * - ff
       - 230
       - 0.752
       - 106
       - 75
     * - ff, 85 C, 1.62 V
       - 233
       - 0.748
       - 120
       - 75

  The start margin at ff rose from 1.60 to 1.71 and pm_v1_test at ss from 53.9 to 54.8 deg
  (startmargin and cmloop benches). The raised floor costs amplitude, because the loop's gain is
  finite and o now sits higher for the same current. The amplitude is now over a third of OTA1's
  range at ff as well as at ff, 85 C, 1.62 V. The CI run of 945ad9c then failed the latch bench:
  sample 246 at ss split the common modes by 356 mV in test mode (173 mV with the 25 uA sink),
  with vn1 - vn3 at 262 mV, past the recovery detector's threshold of about +192 mV. The sink is
  back at 25 uA. A floor that keeps OTA2 above its start under mismatch must leave the common
  modes alone, which needs a dead zone set by a deliberate offset rather than by the pair's ratio.
- **Later:** the error amplifier's rest at zero amplitude left fast parts dead when cold, and the
  amplifier became two stages (Test mode dead on fast parts when cold, below).

IM3 at ss
---------

- **Seen:** -32.4 dBc at ss against -40 dBc (im3 bench, ss, code 38), with -41.1 dBc at tt.
  The test-mode change had moved the trim code at ss from 6 to 38, and IM3 worsens with the code.
- **Cause:** the input pairs' own current swing. At ss the NMOS half carries most of OTA3's Gm and
  delivers nearly its whole 60 uA tail at the two-tone peak. Ideal tails at the same current
  gain 1 dB, linear triodes 0.8 dB, and ideal tails at twice the current 7.4 dB (scratch runs at
  ss, code 6, listed under IM3 and the OTA current in the design review).
- **Attempt 1:** every tail, fixed PMOS device and steered device of all three OTAs at 90 uA per
  side (NMOS tail W 180, PMOS fixed W 270, steered W 45, lengths kept). IM3 was -41.4 dBc at ss
  (code 30, OTA3's NMOS tail margin 18.9 mV), but noise rose to 10.73 pA/rtHz at ff (noise
  bench, code 93). The same at 90 uA with the fixed PMOS tails, their diode and the amplifier's
  tail at L 2, to raise the PMOS Vdsat, only brought the noise to 10.61 pA/rtHz at ff.
- **Attempt 2:** 80 uA per side. IM3 -39.0 dBc at ss (code 31), noise 10.06 pA/rtHz at ff.
- **Attempt 3:** 75 uA per side (NMOS tail W 150, PMOS fixed W 225, steered W 37.5). Noise holds
  (7.65, 8.77 and 9.67 pA/rtHz at ss, tt and ff) and IM3 reads -36.7, -45.9 and -52.6 dBc at
  ss, tt and ff. Power is 1.11 mW at tt, the centre 51.2 MHz and powerup 1.82 us at ss. The
  cmloop bench at tt, however, gave 38.2 deg at V1 in test mode against 52.6 deg at 60 uA, and
  the test-mode frequency rose to 0.956, 0.942 and 0.882 of the cutoff at ss, tt and ff. With
  the steered devices kept at 15 uA (fixed PMOS at W 240) IM3 at ss was -37.8 dBc and the margin
  43.6 deg. Adding OTA2's test-mode bias at its old current gave 43.7 deg, and holding the
  tails' junction areas at their 60 uA values gave 44.0 deg (cmloop, tt, scratch copies). Not
  kept.
- **Not tried here:** more overdrive on the triodes at the cold end, which is the other lever named
  in the budget. The triode sizes and the bias DAC set the trim span as well, and were not
  changed with this entry. The PMOS input pair was left alone, because the PMOS half carries
  little of the Gm at ss and a wider pair costs headroom window 2 at ff, where it already fails.
- **Status:** the circuit stays at 60 uA, and im3 stays in signoff/pending with -32.4 dBc at ss.
  Raising the current needs margin in the test-mode loop at V1 first, and then a new count
  factor. Above about 78 uA the noise row fails at ff, because the NMOS tails and the inputs set
  the noise and OTA3's NMOS tail has no Vdsat to give at ss.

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
- **Since then:** the test-mode capacitance copy and the later core changes brought the spread
  to 1.73% at code 63 (CI run of 1dd09ae) and 1.725% with the bench board's starting guess
  (fcmatch, ss, 30 samples, schematic).
- **Attempt 3:** in scratch copies, the common-mode amplifier's pair XMa1/XMa2 at four times the
  area (20 by 1 um) gave 1.67%, and the triode halves at four times the area with the same W/L
  (6.4 by 2 and 11.2 by 2 um) gave 1.60% (fcmatch, ss, 30 samples, schematic each). Neither meets
  1.5%, and the triodes at L 2 would leave the DAC's replica segments at L 1, so neither was kept.
- **On the drawn core:** 1.79% at code 79, where the trim search lands at ss on the extracted
  core (fcmatch, ss, 30 samples, CI run of 14fad74). A single run on Magic's netlist with one
  device a finger gave 1.33%, because each finger then draws its own mismatch. The joined
  netlist draws it as the schematic does.
- **Breakdown at code 79:** in scratch copies of the schematic netlist we held one group of
  devices exact at a time (mult=1e6) and took each sample's change in cutoff against the full
  draw. The other devices keep their draws, so the spread of that change is the group's own
  share. The full spread was 1.51% (fcmatch, ss, 30 samples, schematic). The triode overdrive
  at code 79 is 0.363 V on the N halves and 0.347 V on the P halves (nominal op at ss,
  schematic), so the overdrive is not what is short.

  .. list-table::
     :header-rows: 1

     * - Group held exact
       - Share, one sigma
     * - All three OTAs
       - 1.00%
     * - OTA tails and their mirrors
       - 0.92%
     * - OTA's own NMOS mirror (XMnb, XMnp, 20 um2 each)
       - 0.73%
     * - OTA's PMOS tail diode (XMpb)
       - 0.43%
     * - OTA NMOS tails / PMOS tails / steering devices
       - 0.26% / 0.10% / 0.11%
     * - Common-mode amplifier (pair / NMOS mirror / tail and pctl diode)
       - 0.47% (0.29% / 0.34% / 0.27%)
     * - Triode halves (N / P)
       - 0.36% (0.37% / 0.18%)
     * - Input pairs (N / P)
       - 0.17% (0.06% / 0.14%)
     * - OTA1 / OTA2 / OTA3, every device
       - 0.86% / 0.35% / 0.41%
     * - Whole bias DAC
       - 1.15%
     * - DAC's OTA bias mirrors (XMpm / XMo1 / XMo2 / XMo3, 20 um2 each)
       - 0.54% / 0.44% / 0.37% / 0.51%
     * - Replica input devices (XRp / XRn)
       - 0.43% / 0.12%
     * - Replica supply (XRs / XRd)
       - 0.22% / 0.06%
     * - Replica diodes (vtune_n / vtune_p)
       - 0.21% / 0.12%
     * - DAC reference (XMnd, XMpd, XMpn, XMnn) / iref mirror (XMnref, XMnm)
       - 0.25% / 0.12%
     * - DAC units
       - 0.09%
     * - vnref triode, dump diodes, start-up, DAC switches and logic
       - 0.00%
     * - Core's switches and dummies / clamps / shunt / recovery / UT/R reference / MIMs
       - 0.05% / 0.00% / 0.00% / 0.00% / 0.00% / 0.01%

  Most of the spread is the OTA bias current. Every mirror between pbias and the tails adds to
  it, while the triodes, the input pairs and the DAC units add little. The vnref triode adds
  nothing, because vnref sets both vn and the tune voltages.
- **Attempt 4:** the DAC's bias mirror XMpm and its copies XMo1 to XMo3, XMcp and XRs at L 4 and
  four times the width, so 16 times the area at the same W/L. The spread became 1.28% on the
  schematic and 1.42% on the extracted core (fcmatch, ss, 30 samples). That meets 1.5% but not
  1.35%, the margin that a 30-sample sigma needs.
- **Attempt 5:** attempt 4, plus the replica's input devices and supply at half the OTA's width
  and current instead of an eighth (XRp 35 um, XRn 80 um, XRs 30 uA), which quarters the area of
  XRp. The vnref triode went from W 6.5 to 8.85 um for the larger current. The spread became
  1.16% (schematic) and 1.28% (extracted), but vnref sat 2 mV low at ss and pm_v1_test fell
  from 49.99 to 49.54 deg (cmloop, ss, extracted core).
- **Fix:** attempt 5 with the vnref triode at W 8.7 um, which gives vnref 0.191, 0.240 and
  0.277 V at ss, tt and ff against 0.189, 0.237 and 0.273 V before (nominal op at code 79,
  schematic). The trim search still lands at code 79 at ss. The changes are in the bias DAC
  alone, and no layout changed.

  .. list-table::
     :header-rows: 1

     * - fcmatch, ss, code 79, 30 samples
       - Before
       - After
     * - Schematic
       - 1.51%
       - 1.15%
     * - Extracted core
       - 1.79%
       - 1.28%
     * - Extracted core, another draw (seed 2)
       - 1.96%
       - 1.36%

  The other benches on the extracted core after the fix (signoff sim, one corner each):

  .. list-table::
     :header-rows: 1

     * - Bench, corner
       - Figure
     * - trim, ss
       - code 79, 49.93 MHz
     * - cmloop, ss
       - pm_v1 76.3, pm_out 71.8, pm_v1_test 50.23, pm_out_test 58.6 deg
     * - cmloop, tt / ff
       - pm_v1_test 56.10 / 64.41 deg, the other loops 66.6 deg or more
     * - noise, ff
       - 8.17 pA/rtHz at code 161
     * - offset, ss, 30 samples
       - 4.26 mV at code 0, 1.82 mV at code 255
     * - im3, ss
       - -32.37 dBc at code 79
     * - power, tt
       - 1.18 mW (1.14 before)
     * - startup, ss
       - 0.84 us
     * - latch, ss, 30 samples
       - worst split 80 mV
     * - trim, ff_high_lv (crossings)
       - 48.34 MHz at code 255

- **Side effects:** the V1 loop in test mode now meets 50 deg at every corner, by 0.23 deg at
  ss, and ff_high_lv reaches 48.34 MHz at code 255 against 48.09 MHz before (trim, extracted core).
- **After the merge:** with the rewired core and the level loop the trim search lands on codes 64
  and 65 at ss, so the fcmatch bench now holds code 64. It reads 1.30% there (ss, 30 samples,
  extracted core, signoff sim). cutoff_match is met.
- **Left:** the OTA's own mirrors XMnb, XMnp and XMpb now lead the spread. They sit in the
  drawn tail rows of the OTA, so shrinking their share is a layout change.

Bias DAC reference slow after power-up
--------------------------------------

- **Seen:** a 1 us supply ramp of the whole circuit at ss, code 63, left vnref at 20 mV until
  6 us, 57 mV at 10 us and 190 mV only at 20 us, with vtune_n near 0.5 V (scratch transient of
  the whole circuit). The startup bench records 6 us and the latch bench judges 3.8 to 4 us, so
  both judged a circuit whose tune DAC was still off. The fault was found by the independent
  review of the changed circuit (D1 in the design review) and then reproduced here.
- **Cause:** the DAC units (W 1, L 8) put about 75 pF of gate on pdac and a similar load on ndac,
  and the 2.5 uA reference charged pdac from VSG = 0 and then settled with the diode's small gm.
- **Attempt 1:** a pull-down on pdac (XMkick) held on until a copy of XMnn can sink the 0.5 uA of
  a load from pbias. The DAC came up at once but overshot: vnref reached 0.66 V at ss and
  1.0 V at ff at 1.5 us and was still 0.2 to 0.35 V at 6 us, because pdac then settled with the
  same time constant of 75 pF over the gm of a 2.5 uA diode (scratch transients at ss, tt, ff).
- **Fix:** the same start-up, with the reference at 20 uA (XMnd, XMpd, XMpn and XMnn eight times
  larger, units unchanged). vnref settles within 4 mV of its final value by 2 us after the start
  of the ramp at ss and tt and within 14 mV at ff, and V1 within 9 mV (scratch transients). The
  startup bench at ss reads 0.88 us, the latch bench is met on 12 samples at ss, and power at tt
  is 1.14 mW (signoff sim, schematic).
- **Not run:** the settling after a change of trim code, which moves about 250 to 380 units onto
  pdac at codes 127 to 128 and 191 to 192.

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

Trim bench out of memory
------------------------

- **Seen:** with 256 codes the trim bench's ngspice grew to 3.7 GB, and six trim runs side by side
  (three corners of each configuration) ran the machine out of memory, so the kernel ended one run.
- **Cause:** every alterparam and reset parses the netlist again and the old copies are kept, and
  the eight-bit DAC doubled both the netlist and the number of codes.
- **Fix:** the trim and trim-yield benches set the code on the trim pins' sources with alter and
  keep only the output vectors. The trim run at tt stays at 0.42 GB and takes 4 minutes, with the
  same trimmed code within one (trim bench, tt).

Slow operating points at ss after the DAC start-up
--------------------------------------------------

- **Seen:** after the start-up kick went into the bias DAC, the trim bench at ss and ss_low took
  about 20 minutes against 4 at tt, and a trim-yield sample about 40 s of CPU. Most operating
  points at ss fail dynamic gmin stepping and reach a solution only by true gmin or source stepping.
- **Cause:** the kick was not it. In scratch runs of a trim-yield sample at ss, removing XMkick
  made the run slower (41 s against 31 s), while removing the recovery detector made each operating
  point converge directly, but into the power-up latch (Vout at 1.26 V, vn1 at 24 mV). From all
  nodes at zero, Newton heads for the latch first and the detector then has to pull it out, which
  takes gmin or source stepping at ss. The earlier figures for the kick came from a loaded machine.
- **Fix:** the bench board gives ngspice a starting guess (`.nodeset`) with V1 and Vout at 0.7 V
  and the sense nodes at 0.18 V, their values at ss. It is released before the solution, so the
  operating point is the circuit's own. A guess of 0.28 V on the sense nodes made ss slower
  (39 s), so it is kept at the ss values, which also suit tt, ff and the crossings. A trim-yield
  sample now takes 2.5 s at ss, tt, ff, ss_low and ff at 1.62 V with the same code and a cutoff
  within 0.02%, and the trim bench at ss takes 58 s against about 20 minutes. The filter, noise,
  gain, cmloop, offset (30 samples), im3, startup, testmode, trim and fcmatch benches at ss reach
  every operating point by plain Newton (`signoff sim` at ss, logs read for gmin or source
  stepping). The latch bench's first point at 0 V supply still takes dynamic gmin stepping.

Transient fallback on one trim-yield sample
-------------------------------------------

- **Seen:** the CI run of a clean clone of e449be4 noted that one operating point of the
  trimyield bench was found only by ngspice's transient fallback: sample 215 at ss, the search's
  first point (code 127), where dynamic and true gmin stepping and source stepping all failed.
  Four other samples needed gmin or source stepping. The fallback's solution was the normal one
  (V1 0.75 V, Vout 0.76 V, vn1 0.19 V, vn3 0.20 V), so it did not land in a latch.
- **Cause:** the board's starting guess held V1, Vout and the sense nodes only. From zero on the
  OTAs' bias diodes and on vnref, Newton left the normal solution's basin on that sample.
- **Fix:** the board also guesses ibias1 to ibias3 at 0.68 V and vnref at 0.19 V, their ss values,
  released before the solution as before. With the diodes alone ten samples still took stepping;
  with vnref too, the trimyield bench at ss (`signoff sim`, 500 samples) reached every operating
  point by plain Newton, and the trim yield stayed 1.0 with codes 54 to 77.
- **Found with it:** some filter-mode nodes are held by leakage only (the level loop's r, q and m,
  the comparator's tail, ishunt), so their operating-point voltages follow the starting guess by up
  to 70 mV while V1, Vout and the bias lines agree within 6 uV. The cutoff follows them by up to
  0.074% of 50 MHz (median 0.013%, 493 samples that kept their code, the two 500-sample runs above),
  which moved the chosen code by one on 7 samples that sat half a step from 50 MHz. It is small
  against the 47.5 to 52.5 MHz window and is not a row.

C1 between the modes after extraction
-------------------------------------

- **Seen:** on the drawn core the caps bench (code 64) reads C1 4.30%, 0.22% and -0.11% higher in
  test mode than in filter mode at ss, tt and ff, against 1.20%, -1.03% and -0.72% on the
  schematic. ss now stands 4.1 points from tt, where the count factor is taken, against 2.2 on
  the schematic, so the count error at ss can grow by about 2 points.
- **Cause:** the extraction couples V1p to o2n by 22 fF and V1n to o2p by 16 fF, mostly in OTA2's
  own wiring from each input to the opposite output. Both bridge V1p and V1n in test mode only,
  where the straight switches tie o2p to V1p and o2n to V1n, and the bridge dummy was sized for
  the devices' overlaps alone. The effect is largest at ss, -40 C, where the switches are slowest.
- **Attempt 1:** the trunks of the bridge dummy's nodes (d1, d2) and of the gate-capacitance
  copies' nodes (xg1, xg2) ran the length of the V1 trunks beside them, adding about 26 fF of
  filter-mode bridging and 33 fF of filter-mode load a side. The change became 0.52%, -3.50% and
  -3.84% at ss, tt and ff: every corner moved by about -3.8 points and the spread stayed, so the
  trunks were taken back.
- **Attempt 2:** every OTA pin now leaves on the cell's left edge, so no metal4 bar runs over
  OTA2 beside its opposite output, and OTA1's and OTA3's output bands no longer run side by
  side. V1p to o2n fell from 21.9 to 14.0 fF (V1n to o2p stayed near 15 fF, 10 fF of it inside
  the OTA). The rerun of the caps bench read 3.97%, 0.18% and -0.12% before and 2.83%, -0.70%
  and -0.95% after. With the rows of the next entry's attempt 4 it read 3.36%, -0.21% and
  -0.46%. The coupling moved every corner alike, and ss stayed 3.6 to 3.8 points above the
  others.
- **Attempt 3:** the part that grows at ss follows the crossing switches. OTA2's current reaches
  V1 through a switch and the o2 node's capacitance (about 95 fF a side, two thirds of it inside
  the OTA), so it lags, and a lag reads as capacitance in test mode and as negative capacitance in
  filter mode. Switches of W 12 instead of 8 (on the extracted netlist, resized with the
  schematic) gave 0.83%, -0.82% and -0.82% at ss, tt and ff with the MIMs of the trim entry below.
- **Fix:** W 12 for the eight crossing switches in the schematic and the layout. Drawn and
  extracted, this read 1.04%, -0.67% and -0.67%. One more 5 um finger on each bridge dummy's NMOS
  moved every corner by about -0.45 points (0.60%, -1.13%, -1.19%), so the sixteen fingers were
  widened from 5 to 5.1 um instead, which reads 0.90%, -0.82% and -0.86% at ss, tt and ff (caps,
  code 64, extracted core). With the count factor taken again at tt, the count error reads 1.63%
  at ss and 2.41% at ff (testmode, extracted core).

Trim range after extraction
---------------------------

- **Seen:** on the first drawn core the wiring added about 390 fF at each V1 node and 250 fF at
  each Vout node (extracted, capacitance only). The middle code fell to 44.2 MHz at tt against the
  centre row's 45 MHz, ss trimmed at code 119 against 63 on the schematic, and at ff_high_lv even
  code 255 gave only 42.7 MHz (trim bench, extracted core, tt and a copy of the crossings
  configuration with the core's layout).
- **Attempt 1:** C1's MIM at 4 um and C2's at 20.5 um. The middle code came back to 50.0 MHz at tt,
  but ff_high_lv still reached only 48.4 MHz at code 255.
- **Attempt 2:** four DAC units a code above code 128 instead of three. ff_high_lv moved only from
  48.4 to 48.8 MHz, because the top of the range there is set by the tune voltages' headroom at
  1.62 V and 85 C, not by the DAC current. Reverted.
- **Attempt 3:** C1's MIM at 2 um and C2's at 19.9 um reached 49.9 MHz at ff_high_lv, but the V1
  common-mode loop in test mode fell to 34.8 deg at ss and 42.9 deg at tt, and the Vout loop in
  test mode to 52.7 deg at ss (cmloop, extracted core). The wiring at V1 couples mostly to other
  nets, so it does not stand in for the MIM's capacitance to ground. A larger capacitance on vn1
  and vn3 made the loops worse (18 deg at 300 fF).
- **Kept then:** C1's MIM at 12 um and C2's at 19.9 um, which gives back only the Vout wiring. At
  ss the V1 loop in test mode read 50.4 deg and the Vout loop 58.7 deg, the middle code gave
  49.6 MHz at tt, ss trimmed at code 79, and ff_high_lv reached 47.99 MHz at code 255 (cmloop and
  trim, extracted core).
- **Attempt 4:** the wiring was cut. Every OTA pin leaves on the channel side (attempt 2 of the
  entry above), the rows end flush with the widest one and carry their V1 and Vout devices last,
  the gate-capacitance copies and the dummy's PMOS row swap sides so that V1p and V1n get equal
  bands, and the ground trunk runs between the V1 trunks. Summed from the extracted netlist, V1p
  and V1n went from 393 and 385 fF to 341 and 342 fF, and Voutp and Voutn from 236 and 260 fF to
  219 and 237 fF. ff_high_lv then reached 49.23 MHz at code 255 (48.81 at code 230), but the V1
  loop in test mode fell to 46.9 deg at ss, because most of what was cut was capacitance to
  ground.
- **Attempt 5:** the MIMs were swept on the extracted netlist of attempt 4, resized together
  with the schematic (cmloop at ss, trim at ff_high_lv). Both loops in test mode want
  capacitance to ground on their own node, and the top of the trim range moves about six times
  more with C2 than with C1, because C2 also sets Q.

  =====  =====  ========  =============  ===============  ====================
  C1 um  C2 um  switches  V1 loop, test  Vout loop, test  code 230, ff_high_lv
  =====  =====  ========  =============  ===============  ====================
  12     19.9   W 8       46.9 deg       56.1 deg         48.81 MHz
  13.85  19.9   W 8       51.9           57.5             48.19
  12     18.1   W 8       43.0           45.0             52.35
  13.85  18.1   W 8       48.6           47.3             51.65
  15     18.6   W 8       53.3           51.4             50.20
  15     18.6   W 12      54.4           51.7             49.92
  14.6   18.5   W 12      52.9           50.8             50.27
  =====  =====  ========  =============  ===============  ====================

- **Fix:** C1's MIM at 14.6 um and C2's at 18.5 um, with the switches and the dummy of the entry
  above, drawn and extracted. ff_high_lv trims at code 218 to 49.99 MHz, ss_low at code 43,
  ff_high at code 176, and tt at code 110 to 49.95 MHz with 52.35 MHz at code 128 (trim). The
  core's own row reads 49.95 to 50.11 MHz over ss, tt and ff (core configuration). The V1 loop
  in test mode reads 53.4, 60.4 and 68.5 deg at ss, tt and ff, the Vout loop in test mode 50.7,
  58.7 and 70.1 deg, and in filter mode the V1 loop 78.2, 75.9 and 80.5 deg and the Vout loop
  67.5, 67.1 and 71.7 deg (cmloop, extracted core).
- **Status:** met. The Vout loop in test mode keeps only 0.7 deg at ss, which the sweep traded
  for the trim range.

Measurement code
----------------

- **Count factor file unreadable:** the generator wrote the factor as a NumPy scalar's repr,
  which its own loader rejected. It now writes a plain float, and the command-line test covers
  the round trip.
- **Start taken on an excursion:** on mismatch samples at ss (testmode bench, extracted core,
  20 samples of a scratch configuration) the test mode first pulls Vout's differential level
  100 to 140 mV off its settled mean for 200 to 400 ns, and the oscillation grows only after that.
  osc_start took the first sample at half the settled amplitude, so it read the excursion (233 ns
  for sample 1, whose oscillation passes half amplitude at 491 ns) and, on three samples, the
  10 ns spike at the switching instant. The start is now looked for only inside a whole period,
  between rising edges under 1.5 settled periods apart. On the records of that run the starts
  read 398 to 689 ns. The nominal ss corner had the same excursion, and its start reads 535 ns
  where it read 289 ns, while tt, ff, ff at 85 C, 1.62 V and ff_high are unchanged (263, 241, 245
  and 215 ns, testmode bench, signoff sim, extracted core). Unit tests cover a spike with an
  excursion, and a burst whose envelope dips under half before it settles.
- **One unsettled level withheld every loop's margin:** the cmloop bench's check that the level
  loop has settled stopped the whole measurement. In the CI run of a clean clone of e449be4 the
  planted fault ota1_own_vn (OTA1 steered from its own vn) left the level loop drifting by 30 mV
  at tt, so the bench gave no pm_out at all and the fault was not caught. The check now withholds
  only the two settled figures, whose held runs need that level; pm_v1, pm_out and both test-mode
  margins are read as before. On that run's records the fault now reads pm_out 0 (the loop does
  not regulate) at ss, tt and ff. A unit test covers a drifting level with the four other loops
  measured.

Model cutoff from the schematic OTA
-----------------------------------

- **Seen:** the first model took the loop's transadmittances from the OTA blocks alone (the
  schematic OTA biased by the DAC at the trimmed code and at the circuit's common modes). At tt,
  code 110, it read 50.99 MHz against 49.95 MHz on the transistors (2.1%), with Q 1.08, up to
  0.8 dB more gain near 35 MHz than the whole circuit's AC response, and about 7 deg more lag at
  50 MHz (model bench, signoff sim, extracted core). It met the 3% row, but for the wrong Q.
- **Cause, first part:** each OTA's forward transadmittance measured alone carries the gate-drain
  overlap of its input devices (about 53 fF a side at tt), which reads as a lag and cancels its
  source-node lead almost exactly (-0.2 deg at 50 MHz at tt). In the loop that overlap lies
  between V1 and Vout, the same two nodes as the other OTA's forward path, so the loop sees
  OTA1's forward less OTA3's reverse, and the reverse has to be measured too. The blocks' lead
  is then 109 ps at tt.
- **Cause, second part:** the drawn core's own two-port at 50 MHz (caps deck, extracted core)
  gives leads of 352 ps (Gm1) and 229 ps (Gm3) at tt. A coupling between V1 and Vout moves the
  two leads apart but leaves their sum, so the sum's rise from 217 to 581 ps is the drawn OTAs'
  own source-node capacitance (wiring, and the merged fingers' junctions), which the schematic
  OTA does not have. The split between the two is what a same-side coupling of about 27 fF
  between the V1 and Vout trunks would give.
- **Fix:** the caps deck now also prints the core's loop transadmittances (Gm1 = -Y21 and
  Gm3 = Y12, a side, both modes), and the model takes Gm1(s) and Gm3(s) in the lead form through
  those readings. The OTA blocks still give g3, the output noise, and their own Gm, phase and
  output conductance, and the model prints the cutoff from the blocks' transadmittances beside
  it (fc_blocks_mhz). The error fell to 0.03%, 0.24% and 0.21% at ss, tt and ff, and the model's
  response lies within 0.12 dB of the transistors' up to 60 MHz at tt.

C2 as a MIM once C1 lost its own
--------------------------------

- **Seen:** with the gate-capacitance copy and C1's MIM taken out and C2 a 20 um MIM, Q at the
  trimmed code read 0.709, 0.746 and 0.748 at ss, tt and ff (two-pole fit, provisional extracted
  core of a1c4567's parent with the devices edited). The 5% between ss and tt is mostly the
  MIM's high corner at ss, and the count follows Q about one for one near 0.707.
- **Cause:** C1 then holds no MIM and C2 about half, so the cap corners move C2 alone.
- **Fix:** C2 is a PMOS capacitor in inversion to vdd, so neither node holds a MIM. A 10 um MIM
  on all four nodes with a W 120 PMOS beside C2's was also tried: Q read 0.761 to 0.772 and ff
  trimmed at code 195, because the MIM put 200 fF back on C1.
Row orders of the redrawn core
------------------------------

- **Seen:** in the first redraw for the PMOS C2, the test-mode switches were ordered so that each
  pair of OTA2's outputs and each pair of V1 nets had its leftmost terminal side by side, and the
  bridge dummy's PMOS pair stood together at the row's right end. V1 read 272 and 283 fF, and the
  bridge's drains rose from 62 and 68 fF to 69 and 70 fF (extracted layout, capacitance only).
- **Cause:** the switches that conduct in filter mode join OTA2's outputs and the bridge's drains
  to V1, so C1 a side is V1's own wiring plus that of one OTA2 output and one bridge drain. The
  new orders evened each net alone but left those sums 10.5 fF apart, and moving XDp1 and XDp2 to
  the row's end lengthened the bands of the drain nets.
- **Fix:** the switch and bridge rows keep their mirrored orders, which leave the filter-mode
  sums within 2 fF, and only the clamp row alternates its pairs.
IM3 from unbalanced degeneration halves
---------------------------------------

- **Seen:** IM3 read -35.6 dBc at ss (code 35), -39.8 at tt and -43.1 at ff (im3 bench, signoff
  sim on a1c4567, provisional extracted core).
- **Cause:** with triode halves of 3.2 um (N) and 5.6 um (P) the N half carried 74% of the Gm at
  ss, code 35 (2.71 against 8.28 kohm a half, schematic op). Its input device, near weak
  inversion, then swung by about 0.8 of its 55 uA tail at the two-tone peak and set the
  distortion. Raising the triodes' overdrive alone moved a lone OTA's two-tone IM3 by only 0.4 dB
  at ss, because the triodes were not the limit.
- **Fix:** N halves at 2 um and P halves at 12 um, which share the Gm about equally at the
  trimmed codes. IM3 reads -42.0, -43.4 and -51.6 dBc at ss, tt and ff (im3 bench, same core
  with the triodes changed). This was later withdrawn, because it spread the cutoff on mismatch
  samples (balanced triode halves and the cutoff's spread, below).

Cold-end triode overdrive runs out of tune range at ff
------------------------------------------------------

- **Seen:** with the halves balanced, 1.26 times the overdrive (triodes at 1.587 and 9.524 um,
  the DAC's N and P tune stacks at 1.796 and 5.48 um and its dump diodes at 3.78 and 17.64 um)
  took IM3 at ss to -44.5 dBc, at tt to -44.1 and at ff to -50.4, but the trim at ff, 85 C,
  1.62 V stopped at code 255 with 45.8 MHz, and the trimmed code at ff rose from 161 to 180. At
  1.12 times (triodes 1.786 and 10.71 um, stacks 2.27 and 6.94 um, dumps 4.78 and 22.3 um) IM3 at
  ss read -43.2 dBc and that crossing trimmed to 49.99 MHz only at code 255.
- **Cause:** the tune voltages already sit at the DAC's limits at the high codes at ff. At code
  175 at ff, 1.98 V vtune_p is 57 mV, below the P DAC's sinks' Vdsat, and at 1.26 times it
  falls to 38 mV. At ff, 85 C, 1.62 V the N DAC's source keeps 63 mV of Vds against 107 mV
  (schematic op). Gm then stops rising with the code.
- **Fix:** not applied. The overdrive stays as it was. The balanced halves alone met the IM3 row
  with the crossing trimmed at code 155, until they were withdrawn as below.

Common-mode loops after C1 lost its MIMs
----------------------------------------

- **Seen:** with C1 at its floor the cmloop bench reads 49.5, 64.9, 29.2, 40.6, 24.1 and 28.4 deg
  for pm_v1, pm_out, pm_v1_test, pm_out_test, pm_v1_settled and pm_out_settled at ss, and 44.0 and
  42.3 deg for the two test-mode V1 loops at tt (cmloop bench, extracted core, a1c4567). The caps
  deck puts 802 and 889 fF of common-mode capacitance on V1 in filter and test mode at ss, code 64,
  and the V1 loop crosses at 24.4 MHz, so g_cm/C_cm is about 154 Mrad/s.
- **Attempt 1 (not kept):** less steering gain from the common-mode amplifier. The pair XMa1, XMa2
  went from W 10, L 0.5 to W 2, L 2, which moves it into strong inversion and cuts its gm/I by
  about three, and the mirror XMx went to 2:1 into XMpc at W 20, so pctl's pole doubles while the
  steered current at balance stays at 15 uA. g_cm/C_cm fell to 61 Mrad/s on the V1 loop at ss.
  The margins read 88.6, 74.0, 53.4, 71.1, 43.6 and 63.2 deg at ss, and 74 deg or more on every
  loop at tt and ff. Powerup (0.82, 0.94 and 0.75 us) and the offset rows (5.59 and 2.51 mV sigma
  at ss, 30 samples) hold. The latch bench at ss, however, left 9 of 20 samples split by up to
  751 mV in test mode, against at most 79 mV on a1c4567 with the same draw (latch, 20 samples).
- **Side runs (not kept):** W 2, L 1 on the pair gave 73.6, 75.6, 40.6, 68.0, 32.4 and 45.4 deg at
  ss, and W 1.5, L 2 with the 2:1 mirror 47.8 deg on the settled V1 loop with its loop gain down to
  7.7 dB. At W 1, L 2 the level loop no longer settled in the bench's 2 us run. A 3:1 mirror into
  XMpc at W 30 gained only 1 deg over 2:1.
- **Cause:** V1 and Vout are coupled on the common mode through OTA1 and OTA3. Each is an inverting
  stage from its input common mode to its output common mode (tail output conductance, and at
  high frequency the charge into its source nodes), so the pair forms a positive ring. With Vout
  held by 1 nF the V1 loop in test mode crosses near 8 MHz with about 90 deg of margin (scratch AC
  run, ss); with Vout free its phase falls by about 40 deg between 6 and 15 MHz. C1's common mode
  fell against the source-node capacitance that drives the ring, so cutting g_cm lowers the
  crossover only a little, and it takes with it the low-frequency gain that breaks the latched
  state under mismatch. At ss in the settled state OTA2 runs near its start current, the ring
  outweighs the V1 loop at DC (T reads -180 deg there), and no gain scaling reached 50 deg.
- **Attempt 2 (not kept):** C1's 14.6 um MIM put back on V1 gave 61.1, 60.9, 45.7, 45.8, 46.3 and
  39.4 deg at ss, still short, at the cost of 426 fF on C1.
- **Fix:** a quad at each node, a diode pair and a cross-coupled pair on one source node held by a
  PMOS capacitor, damps the common mode only and keeps the loops' gain at DC. An ideal common-mode
  conductance of 60 uS a side at V1 first showed that damping works (scratch run, ss). With W 5,
  L 0.5 at V1 alone the margins at ss read 82.6, 59.2, 62.9, 42.3, 61.5 and 34.5 deg, and with
  both quads 85.2 to 88.7 deg, but the Vout quad of the same size took IM3 at ss from -35.6 to
  -27.0 dBc. Its cross-coupled drains see the output swing through Vds, and the weak-inversion
  current grows as cosh of it, which makes odd order. At W 2, L 4 and a third of the current it
  costs nothing measurable. Without PMOS sources the tails' DC load split V1 from Vout by 39 mV
  (startup bench, ss), and a Vout quad too long for its current (W 1, L 6) starved its own tail,
  with the same result. On the drawn core (29b5935) the six margins read 84.3, 84.4, 72.1, 76.7,
  76.8 and 68.5 deg at ss and IM3 reads -42.0 dBc at ss. The latch bench passed 20 samples at ss
  at 81.6 mV at most, on the last drawn core's extraction with the same devices added.

Balanced triode halves and the cutoff's spread
----------------------------------------------

- **Seen:** with the triode halves balanced (N 2 um, P 12 um) IM3 read -42.0 dBc at ss and met
  at every corner and crossing, but the CI run of 5c1cfbd failed cutoff_match with a spread of
  2.55% at code 64 at ss (fcmatch, 30 samples, extracted core) against 1.30% before.
- **Cause:** the common-mode loops leave vn1 some 15 mV below vnref on average and by up to 42 mV
  on single samples (operating point of four samples at ss), because the tails run at low
  overdrive and the loops' gain at DC is about 20 dB. V1's common mode follows vn1. The N
  overdrive rises as vn1 falls, and the P overdrive falls, since the P replica sits on vnref and
  the P halves on V1's common mode. The two cancel only while the P share of the Gm is about the
  ratio of the P to the N overdrive, which is small at ss. The P share set the spread: at N 2 um,
  P at 4.5, 5.6, 8, 10 and 12 um gave 1.36, 1.54, 1.99, 2.30 and 2.55%. Larger triodes (4 times
  the area at the same W/L), a P replica ten times wider, a P tune stack ten times wider and a
  four times larger common-mode amplifier pair each moved it by 0.2 points or less.
- **Attempts on IM3 that kept the count and the flat response:**
  1. balanced halves, N 2 and P 12 um: -42.0 dBc at ss, cutoff_match 2.55%, not kept;
  2. narrower N with moderate P: N 2, P 5.6 um gave -41.3 dBc and 1.54%, N 2.4, P 7 um -40.2 dBc
     and 1.63%, and ff_high_lv reached only 40.8 and 48.3 MHz at code 255;
  3. more P overdrive (P 9.5 um with the P tune stack at 1.26 times the overdrive, and P 8 um at
     1.5 times): 2.13% and 1.88%, -41.8 dBc, and ff_high_lv reached 49.2 and 46.8 MHz at code
     255.
- **Kept:** N 3.2 um and P 4.5 um, which gives 1.34% at ss and trims ff_high_lv at code 214, with
  IM3 at -34.7, -37.6 and -38.0 dBc at ss, tt and ff (signoff sim, extracted core). IM3 stays
  pending. Balanced halves need the P overdrive referred to V1's own common mode, or common-mode
  loops with less offset.

Offset at the lowest code after the damping quads
-------------------------------------------------

- **Seen:** the CI run of 5e4c818 read 6.20 mV of output offset sigma at code 0 at ss (30
  samples) against 6 mV, where 729cd15 read 4.34 mV.
- **Cause:** the damping quads' and their PMOS sources' mismatch adds an offset current at V1 and
  Vout. Without the quads the same draw reads 4.08 mV, and quads of four times the area with
  longer sources still read 5.45 mV (offset bench, ss, extracted core with the devices edited).
  The P triode width moved it by 0.3 mV at most (4.5 to 5.6 um).
- **Fix:** 60 fixed DAC units instead of 40, so code 0 has 1.22 times the Gm and the output offset
  falls with the transimpedance: 5.15 mV, with cutoff_match at 1.31%. The trim search now lands
  at codes 30, 119 and 208 at ss, tt and ff_high_lv, and the middle code gives 51.1 MHz at tt.

Test mode dead on fast parts when cold
--------------------------------------

- **Seen:** at ff, -40 C, 1.98 V with low passives (code 78) the oscillation grew to 51 mV at V1
  by 1.0 us and decayed to 1 mV, so osc made no edge and the count timed out at 0. ff, -40 C,
  1.62 V (code 58) did the same, and at ff, 0 C, 1.8 V V1 held only 24 mV (testmode bench at
  ff_cold, scratch transients of the testmode deck elsewhere, extracted core, c9b6d6b).
- **Cause:** the single-stage error amplifier's output o rested at zero amplitude where XMl2's
  output conductance absorbed the pair's 7:6 imbalance, at 0.11 to 0.35 V over the corners, while
  vnref, against which o steers OTA2's current, runs from 0.15 V (ff, -40 C) to 0.39 V (ss, 85 C).
  At ff, -40 C o rested 0.15 V above vnref and the steering returned 7 uA of 125 uA, below OTA2's
  start. Where vnref is high, o had to climb further, which took a larger error at r, so the same
  rest also set the amplitude (134 mV at ss, 85 C, 1.62 V). With a gain of about 30 the amplifier
  could not make both the rest and the threshold definite.
- **Attempt 1 (not kept):** o steered against the mirror's diode da instead of vnref. Every
  corner started, but o settles above da, where the pair's output device runs out of Vsd, and V1
  rose to 86 to 180 mV.
- **Fix:** a second stage (XMo with a 5 uA load), with XCo and XRz taken from o back to o1 as a
  Miller integrator. o rests at ground at every corner, 0.15 V or more below vnref, and the
  threshold is the pair's ratio alone. The replica is now two followers like the pair's on a tail
  like its own (the single W 8 replica sat 4 to 8 mV below r). o1 waits at ibias1 in filter mode,
  because held at vdd it fed the pair from its drain (25 uA from the supply at tt in filter mode,
  operating point). The steering tail is 100 uA, down from 140, which cut the overshoot at the
  start from about 520 to 440 mV at ss, 85 C, 1.62 V.
- **Mismatch:** with the gain high, a sample whose own offset exceeds the threshold never starts.
  The loop alone with V1 held still (a DC sweep of an offset at the replica's gate, 30 samples at
  tt): the first two-stage cut (W 2 followers, a 13:12 pair at L 1) had a threshold of 4.5 mV
  with a sigma of 5.1 mV, 6 samples at or below zero. The followers gave 3.7 mV of that, the
  mirror 2.4 and the pair 1.9. Followers at W 4 and 0.25 uA, L 4 tails, a W 4 L 4 mirror and a 7:6
  pair at L 2 give 8.1 mV with a sigma of 3.1 mV at tt and 7.2 mV with 3.8 mV at ss, none of 30 at
  or below zero. The first circuit reads 1.8 mV with 6.3 mV by the same measure. Larger followers
  would load C1 in filter mode.
- **Shown:** every corner and crossing starts within 215 to 465 ns (testmode bench at ss, ff and
  the five test-mode crossings, signoff sim), with V1 at 63 to 94 mV. The start margin is 1.92 or
  more at ff_cold, ff_cold_lv, ff_zero and ss_hot_lv (startmargin bench), and every common-mode
  margin is 78 deg or more at ss, tt and ff (cmloop bench). The count still read 4.19% high at
  ff_cold and 4.54% low at ss_hot_lv, which the next entry takes up.

Count against the cutoff over temperature
-----------------------------------------

- **Seen:** with the loop of the previous entry fosc/fc read 0.846 at ff, -40 C and 0.782 at ss,
  85 C, 1.62 V against 0.816 at tt, so the count with the typical factor missed 3% at ff_cold,
  ss_hot_lv and ff_high_lv (4.19, 4.54 and 3.23%) and read 3.19% at ff (testmode bench, signoff
  sim). The first loop gave the same ratios where it oscillated.
- **Cause:** OTA1 and OTA3 lead by 9.3 deg at the cutoff at ff, -40 C and by 4.9 deg at ff, 85 C.
  The lead lowers the filter's Q, so the cutoff moves against the natural frequency by 4.7% over
  the corners, while in test mode the level loop cancels the lead with OTA2's current and the
  oscillation moves only by about the cosine of it. C1 in test mode adds another 3.3%, at ss,
  85 C, 1.62 V only, and the large signal 1.3% (two-port sweeps at the settled state, transients,
  eight corners).
- **Attempt 1 (not kept):** the amplitude. The pair at 13:12 and at 8:6 gave V1 of 73 and 144 mV
  at tt, and fosc/fc rose with the amplitude at every corner, by 0.0001 to 0.0003 per mV, so a
  lower amplitude hot moves the count the wrong way and no amplitude reaches the 4% needed.
- **Attempt 2:** a MIM of 0.7 pF across V1 in test mode behind an NMOS channel gated by test_en,
  whose resistance rises hot, slow and at the low supply and takes the capacitor off C1 there.
  The spread of fosc/fc fell from 8.2 to 2.4%.
- **Attempt 3:** a second capacitor behind a channel near weak inversion, set by a 1 uA diode,
  which rises mostly with temperature. With 0.7 and 0.5 pF the spread is 1.7% over the eight
  corners (0.697 to 0.709, tt 0.709), and the oscillation runs near 35 MHz, about 70 counts.
- **Fix:** attempt 3 is kept (FREQUENCY TRACKING in cells/level_loop.spice), with the count factor
  taken again at tt (1.4072). The count error reads 0.31 and 1.53% at ss and ff and 1.33, 0.11,
  1.46, 1.60 and 1.48% at ff_cold, ff_cold_lv, ff_zero, ss_hot_lv and ff_high_lv (testmode bench,
  signoff sim, extracted core), with V1 at 63 to 93 mV and the start within 231 to 480 ns. The
  start margin is 1.62 to 1.78 at ss, tt and ff, and the small-signal crossing sits at 35.35 to
  35.49 MHz at all three (startmargin bench). In filter mode the block moves the trimmed cutoff at
  tt by -0.2% and the peaking by 0.02 dB (AC, scratch). With the wider followers the loop now
  puts 35 to 45 fF more on each side of C1 in filter mode (caps bench at ss, tt and ff, against
  3ab46a8), and Q at the trimmed code reads 0.724 to 0.749 against 0.715 to 0.740 before (CI run
  of 5986f6a). C1 in test mode rises by 53 to 64% (caps bench), which the factor absorbs. In the
  same CI run powerup at ss read 1.69 us against 0.89 us before, still within 2 us. Its cause was
  not looked into.
- **Left:** one count is now 1.4% of the cutoff. The channels are small devices, so their
  mismatch moves fosc by an estimated 0.7% a sigma, not yet run on mismatch samples with the
  counter. The compensation tracks temperature, process and supply through the channels'
  resistance, not the OTAs' lead itself. A retune with 0.4 and 1.15 pF and a shorter first
  channel narrowed the spread to 1.5% (worst -1.17% against tt, at ff, 85 C, 1.62 V) but slowed
  the oscillation to 33.7 MHz, so one count grew to 1.5% (scratch transients, eight corners). It
  was not kept.
