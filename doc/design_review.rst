Design review
=============

The plan was reviewed before design by working concrete cases through it at the worst corners.
Each finding below keeps its failing case, its severity, the fix, and the test or run that now
covers it. Figures are from schematic simulations of the whole circuit through
``signoff sim signoff/tafbiquad.toml BENCH --corner CORNER`` unless an entry says otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At ss, -40 C, 1.62 V the sources of OTA3 follow its 150 mV input, and a tail budgeted at
       Vdsat plus 40 mV leaves saturation at the signal peak.
     - high
     - Headroom window 1 shown with the signal on; tails near 3 UT, source-tied bodies, vnref as
       the headroom knob.
     - im3 bench, margins printed per OTA and device group; im3 row at ss.
     - open: IM3 is -32.4 dBc at ss (code 38) with OTA3's NMOS tail at 46.6 mV. Tails of 75 uA
       give -36.7 dBc but cost the test-mode margin at V1 (IM3 and the OTA current, below).
   * - R2
     - Output common mode equals input common mode, so an input device's Vds equals its VGS,
       which at ff, 85 C falls below Vdsat plus the swing.
     - high
     - Headroom window 2 shown at ff, 85 C at 1.98 V and 1.62 V.
     - im3 bench at ff and at ff with vdd 1.62 V.
     - open: PMOS inputs of OTA1 and OTA3 go 91 mV and 52 mV into triode at ff, although IM3
       is -51.8 dBc there (window 2 below).
   * - R3
     - A cutoff near 39 MHz at mid code if the capacitors follow C1 = C2/2 with losses and lead
       left out.
     - high
     - C1 and C2 sized from the circuit with its losses, lead and parasitics, then centred on the
       trim bench.
     - trim bench (cutoff, trim_step, centre), core_cutoff once drawn.
     - met: 50.0 MHz at every corner (codes 7, 62 and 112 at ss, tt and ff), 50.5 MHz at code 64
       at tt, 53.75 MHz there before the MIMs were enlarged.
   * - R4
     - Offset above 6 mV at the lowest code, ss, -40 C, with small tails.
     - high
     - Offset budgeted at the lowest code at ss with every tail, input and steering device.
     - offset bench, 30 mismatch samples at ss, codes 0 and 127.
     - met: sigma 4.63 mV at code 0 and 2.24 mV at code 255 (offset bench, 30 samples at ss, after
       the eight-bit DAC and the test-mode changes); 2.1 and 1.4 mV on the first circuit.
   * - R5
     - Test-mode start margin near 1.0 once the lead's damping and OTA2's lost overdrive at a
       quarter current are counted.
     - high
     - OTA2 bypassed to a plain pair in test mode with its bias following UT/R, a poly shunt near
       Gm2'/1.6, start margin budget of 1.4.
     - testmode bench (osc_start, count_error) at every corner; caps bench for the negative and
       shunt conductance at V1.
     - met for osc_start: 499, 299 and 328 ns at ss, tt and ff. The margin with Vout live is
       1.33, 1.34 and 1.23 (D3), against 1.59, 1.60 and 1.44 at V1 with Vout held.
   * - R6
     - A triode shunt cannot be biased at ss.
     - medium
     - Shunt made of two res_high_po halves with a gate between them at V1's common mode.
     - testmode bench.
     - fixed in the circuit; the start itself is R5.
   * - R7
     - A factor taken from the typical count carries its one-count error into every corner.
     - medium
     - Factor from the unquantised frequency at tt, from comparator edge times, with a committed
       generator (``make count-factor``).
     - count_error at every corner.
     - open: 4.18% at ff (R10).
   * - R8
     - A dead oscillation leaves a stale count.
     - medium
     - Clear from the clk domain, acknowledge of the closed gate, time-out of 8 clk periods that
       reports 0 with done.
     - ``make readout``: count 98, then a stuck osc times out with count 0 and done. logic_bench:
       stuck high, stuck low, osc dying in the gate and in CLEAR, back-to-back starts.
     - met: logic_bench with 0 failures and logic_reset with 0 unknown outputs (signoff sim on
       53f6c2c, RTL).
   * - R9
     - Local common-mode sensing closes a positive loop between V1 and Vout.
     - high
     - Links crossed in the top netlist.
     - cmloop bench (four margins), startup bench.
     - met: 67 deg or more at every corner in both modes; the planted fault is not built yet.
   * - I1
     - The common mode latches with V1 and Vout at opposite rails, and a powerup row that measures
       settling to the run's own final values passes the latched circuit.
     - high
     - Cross clamps and a detector on vn1 - vn3 that ties V1 to Vout (doc/failures.rst). The
       startup bench forces both latched states in both modes and holds filter mode to one common
       mode at V1 and Vout, and the latch bench ramps mismatch samples at ss.
     - startup bench (powerup row), latch bench (latch_free row, 250 samples at ss).
     - fixed: 1.42 us at tt, 1.83 us at ss, 1.17 us at ff after the ramp.
   * - I2
     - Tails sized for headroom and offset put several hundred fF on the source nodes, so the
       lead grows and the test-mode start margin falls.
     - high
     - Tails sized in this first cut at W/L 120 (NMOS) and 180 plus 60 (PMOS) at L 1, their
       junctions counted through ad/as/pd/ps, and the source-node lead partly cancelled by the
       input devices' own gate capacitance.
     - testmode bench (start time), trim bench (centre).
     - still open: the offset row is met with the first-cut tails, so they did not grow, but the
       test mode does not start at ss, where code 7 gives the largest triode resistance and so
       the largest lead. osc_start stands in signoff/pending.
   * - R10
     - Found by simulation of this first cut. OTA2 at a quarter current keeps about 0.58 of the
       full Gm, so the start margin is near 2, and its output saturates at 15 uA. The oscillation
       then grows until OTA1 and OTA3 compress (about 0.15 V per side at V1, their linear range),
       so fosc is 0.78 of fc at tt and 0.83 at ff, not 0.98.
     - high
     - OTA2's degeneration bypassed in test mode, a linear poly shunt, a bridge dummy, LVT
       crossing gates and a gate-capacitance copy at V1 that is on in filter mode only (Test mode
       at the corners in the failures document).
     - testmode bench (count_error, fosc_ratio and v1_amp_mv printed); caps bench (C1 and C2 in
       both modes, loss at V1 and Vout).
     - open: fosc/fc of 0.871, 0.867 and 0.833 at ss, tt and ff, count error 4.18% at ff. C1
       moves by -0.4% to +2.2% between modes and C2 by under 1% (code 64), and V1 swings 163 mV
       at tt.
   * - F1
     - Found on the first circuit. Its span of 1.92 missed the crossings of passives against
       transistors: 54.9 MHz at code 0 at ss, -40 C, 1.62 V with low passives, and 44.3 MHz at
       code 127 at ff, 85 C, 1.98 V with high passives.
     - high
     - Eight trim bits, a fixed group of 40 units, and one unit a code below code 128 and three
       above it, so the span is about 3 at every corner with steps under 2.1%.
     - trim bench in signoff/tafbiquad.toml and in signoff/crossings.toml (ss_low, ff_high).
     - met on the schematic: 50.16, 50.02 and 49.97 MHz at codes 36, 108 and 149 at ss, tt and
       ff, 49.81 MHz at code 16 at ss_low and 50.06 MHz at code 193 at ff_high; span 3.04 at tt;
       52.85 MHz at code 128 at tt. At ff_high the top code gives 56.2 MHz, which leaves room for
       about one sigma of today's cutoff mismatch (F2), not three.
   * - F2
     - Found on the first circuit. The cutoff at a fixed code spread by 10.4% (one sigma over
       the mean, 30 samples at ss, code 0).
     - high
     - DAC reference and units in strong inversion, replica diodes of 17 and 35 um2 at the
       triodes' length, a larger vnref triode, triode overdrive of about 0.2 V at code 0 at ss.
     - fcmatch bench in signoff/mismatch.toml (30 samples at ss); trimyield.
     - met on the extracted core: 1.30% at code 64 at ss on the merged circuit (fcmatch, 30
       samples, signoff sim), after the OTA bias mirrors in the DAC went to L 4 and the replica
       to half the OTA's current. The OTA's own mirrors now lead the spread (failures document,
       Cutoff mismatch).
   * - P5
     - Span and step do not fit seven bits with Gm near sqrt(itune).
     - medium
     - As F1. Seven bits gave a lowest step of 3.6% at ff before the span was met (scratch runs
       of the whole circuit).
     - trim bench (trim_step) at every corner and crossing.
     - met: largest step 1.86% (ff_high), 1.82% at ff.
   * - F3
     - Found on the first circuit. 2.6% of mismatch samples at ss, -40 C power up with V1 high,
       Vout low and OTA3's vn at 0 V. The clamps needed about 0.6 V between V1 and Vout, and at
       nominal ss the high clamps held the core out of the latch only by conducting 0.8 uA in
       operation.
     - critical
     - A detector on vn1 - vn3 in both signs, filtered at about 660 kHz, ties V1 to Vout while the
       sense nodes stay parted. The high clamps are removed, the cross clamps stay for the hard
       latch where both vn sit at 0 V.
     - latch bench, row latch_free in signoff/mismatch.toml (250 samples at ss, which include
       samples 59, 125, 181 and 201); startup bench (powerup row).
     - met on the schematic: the first circuit latched in 5 of 250 samples in filter mode and 52
       in test mode in the latch bench; the new core keeps every split under 141 mV (latch bench,
       ss, 250 samples, CI run of 1dd09ae, with the DAC start-up).
   * - F4
     - Found on the first circuit. fosc/fc 0.78 at tt and 0.83 at ff, no start at ss. Most of it is
       small-signal: OTA2's phase at 50 MHz and the bridged overlaps move C1 between modes.
     - high
     - OTA2's degeneration bypassed in test mode with a UT/R bias, a poly shunt, a bridge dummy,
       LVT crossing gates, and a copy of OTA2's gate capacitance at V1 that is on in filter mode
       only, so C1 is the same in both modes.
     - caps bench (C1 and C2 in both modes, printed at each corner); testmode bench (osc_start,
       count_error, fosc_ratio, v1_amp_mv).
     - met at ss, tt and ff on the extracted core: C1 moves by +0.90, -0.82 and -0.86% between
       the modes (caps bench), osc_start and count_error hold with the level loop, fosc/fc 0.78 at
       ss and 0.75 at ff (testmode bench, signoff sim). At ff, 85 C, 1.62 V the count error is
       3.85%, listed in signoff/pending.
   * - F5
     - Found on the first circuit. IM3 falls with the code, -48.3 dBc at code 7 to -37.4 at code
       112 at tt, and is 6.6 dB worse at ss.
     - high
     - Suspects made ideal one at a time on OTA3 at ss (section IM3 and the OTA current): the
       triodes gave under 1 dB, the tails 1 to 3.8 dB, twice the current 7.4 dB. The current
       that keeps the noise row (75 uA) costs the test-mode loop at V1 its margin, so the OTA stays
       at 60 uA. The cold-end triode overdrive went to about 0.2 V at code 0 (F2).
     - im3 bench at every corner; im3 at the highest trimmed code of the crossings (make
       crossings, doc/crossings.rst).
     - open: -33.3 dBc at ss and -39.04 at tt, met at ff with -43.8 (im3 bench, extracted core,
       CI run of 2749637), and -39.5 dBc at ff_high, code 174, the highest trimmed code of the
       crossings (make crossings on 64c8128, extracted core).
   * - F6
     - Found on the first circuit. The PMOS inputs of OTA1 and OTA3 sit 91 and 52 mV into triode
       at the two-tone peak at ff.
     - medium
     - The gain bench measures Vout/V1 at 10 kHz, which is OTA1's Gm over all the conductance at
       Vout, in both modes. It read 21.7, 27.6 and 21.1 dB at ss, tt and ff on the first circuit,
       where the high clamps loaded each node with 16 uS at ss, and 31.1, 27.7 and 21.1 dB once
       they were removed. The PMOS inputs (L 0.35) set most of the output conductance. Three
       attempts: PMOS inputs at L 0.5 and at L 0.7 raised ff to 27.1 and 30.2 dB but collapsed the
       stack at ss (1.5 and 0.3 dB), and NMOS inputs at L 1 gained under 3 dB (scratch runs of the
       whole circuit with all three OTAs changed).
     - gain bench at every corner (filter_db, test_db); im3 margins at ff.
     - open: neither window 2 nor 40 dB of gain holds at ff. Listed in signoff/pending.
   * - F7
     - Found on the first circuit. The trim, offset and trimyield benches reached some operating
       points only by ngspice's transient fallback.
     - medium
     - With the latch gone the latch bench never falls back. The remaining slow points came from
       Newton finding the power-up latch first from a zero guess, so the bench board now gives a
       starting guess near the ss solution (failures document, slow operating points).
     - `signoff sim` at ss of every bench, logs read: no transient fallback and no gmin or source
       stepping, apart from the latch bench's first point at 0 V supply. The CI run of e449be4 then
       showed one trimyield sample at ss (215 of 500) reaching its first point only by the
       fallback; the board now also guesses the bias diodes and vnref (failures document,
       transient fallback on one trim-yield sample). In the CI run of a clean clone of 2749637 the
       logs of every configuration hold no transient fallback, and gmin stepping only at the
       latch bench's two power-up starts at 0 V supply (108 of 250 samples).
     - closed; the logs of each CI run are the check at every corner.
   * - P1
     - The amplitude rule and the start margin cannot both hold with a degenerated quarter-current
       OTA2.
     - critical
     - OTA2's triodes bypassed in test mode, a linear poly shunt, and a slow level loop on
       OTA2's test-mode bias (cells/level_loop.spice) that raises the start current and holds V1
       near 80 mV.
     - testmode bench (v1_amp_mv) at every corner; startmargin bench at ss, tt, ff and the
       crossings; cmloop (pm_v1_test, pm_out_test) with the loop in place.
     - open at one crossing: the start margin holds at every corner and crossing, and V1 holds
       54, 81 and 89 mV at ss, tt and ff, but 106 mV at ff, 85 C, 1.62 V (review of the level
       loop, L2). The loop's dead zone under mismatch is open too (L1). Listed in
       signoff/pending.
   * - P2
     - OTA2's overlaps bridge V1 in test mode and the series switches add a Ron term.
     - high
     - Bridge dummy crossed the other way, LVT switches, the gate-capacitance copy of F4.
     - caps bench at ss, tt and ff.
     - met for C1 within about 1% at the trimmed codes (caps bench, 7-bit trim); the Ron term was
       not measured apart from the rest.
   * - P3
     - The sense nodes rectify the signal, so a detector on one vn fires with it.
     - high
     - Detector on vn1 - vn3 filtered below 1 MHz (F3).
     - latch bench; startup bench; im3 margins.
     - met: vn1 - vn3 reads 9 mV in test mode at tt and 31 to 32 mV with two tones at ss, against
       thresholds of +192 and -209 mV at ss (scratch runs of the detector and the whole circuit).
   * - P4
     - More OTA current breaks the noise row.
     - high
     - Current swept with noise, IM3, power and the loop margins counted (section IM3 and the OTA
       current).
     - noise and im3 rows at every corner.
     - noise 9.67, 10.06 and 10.73 pA/rtHz at ff for 75, 80 and 90 uA per side; the OTA stays at
       60 uA (8.3 pA/rtHz at ff, noise bench, merged circuit).

Review of the changed circuit
-----------------------------

The recovery detector, the test-mode changes and the eight-bit DAC were reviewed by one reviewer
with no part in them, who read the specification, the plan and the changed netlists and worked
cases by hand from the netlists and the kit's model files, with no simulation. Three faults were
reported.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The unit gates put about 75 pF on the DAC reference pdac, charged by 2.5 uA, so the tune DAC
       comes up 7 to 12 us after the supply ramp, after the startup and latch benches have judged
       the circuit. A code write moves enough units onto pdac to stop the DAC for microseconds.
     - critical
     - A start-up pull-down on pdac released by a copy of ndac's diode, and the reference at 20 uA
       (doc/failures.rst, Bias DAC reference slow after power-up).
     - startup bench (powerup row), latch bench (latch_free row); scratch ramps to 20 us at ss,
       tt and ff reading vnref and vtune_n.
     - fixed for power-up: vnref was at 20 mV at 6 us at ss and now settles by 2 us, powerup
       0.88 us at ss. Settling after a code write is not yet simulated.
   * - D2
     - At ff, 85 C, 1.62 V with high passives the N DAC may run out of room near the code that
       corner needs (hand estimate of the onset, codes 165 to 190).
     - high
     - A range bit on the triode width if the run shows it.
     - trim bench at the new corner ff_high_lv of signoff/crossings.toml.
     - met at nominal: the trim bench at ff_high_lv lands on code 203 at 50.0 MHz with a largest
       step of 1.36%, so the DAC still steps there, with 52 codes left for mismatch.
   * - D3
     - The test-mode start margin of 1.44 at ff was measured with Vout held. Counting the loss at
       Vout, the lead's damping at its budget and the low-res corner gives 1.13 to 1.32 by hand.
     - medium
     - More test-mode Gm from OTA2 with a slow level loop on the shunt.
     - startmargin bench (row start_margin, own row in signoff/tafbiquad.toml) at ss, tt and ff;
       at ss_low, ff_high and ff_high_lv through a scratch copy of signoff/crossings.toml.
     - met with the level loop: 2.03, 2.03 and 1.60 at ss, tt and ff, and 1.86, 1.92 and 1.83 at
       ss_low, ff_high and ff_high_lv, now a row of signoff/crossings.toml (startmargin bench,
       extracted core). Before the loop it was 1.23 to 1.34, and more Gm without the loop raised
       the count error at ff to 4.5% or more (failures document, Test-mode start margin with Vout
       live).

Review of the level loop
------------------------

The test-mode level loop was reviewed by one reviewer with no part in it, who read the
specification, the plan, the design review, the loop's netlist and how it is wired, its entry in
the failures document and the benches that use it. It ran its own decks on the schematic core
with the kit's mismatch models, fixed seeds and one thread (whole circuit in test mode at tt, 20
seeds, and the loop alone with an ideal drive at V1, 40 seeds at tt and at ss). It did not read
the bias DAC in detail, the comparator, the RTL, the trimyield and latch benches, and did not run
the extracted core, ff under mismatch or the counter.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The actuator can cut OTA2 below its start. With o at vdd OTA2's tail is 11.2 uA at tt and
       7.2 uA at ss, start margins 0.865 and 0.776. The dead zone at zero amplitude (the pair's
       7:6 and r 5 to 6 mV below q) is about as wide as the spread of r - q (4.1 mV, one sigma).
       At tt seed 4 grew to 218 mV and decayed to 3 mV, and seed 18 fell to 22 mV.
     - fault
     - Tried: the fixed sink XMs from 25 to 12.5 uA, so the loop's floor on OTA2's current rises
       by about 3.4 uA. A dead zone set by a deliberate offset of four sigma needs larger
       followers, which load C1 differently in the two modes, and is not yet done.
     - the review's decks for seeds 4 and 18 at tt; testmode, startmargin and cmloop benches.
     - open. The error amplifier is now two stages with a 7:6 pair, so o rests at ground and the
       threshold stands 2.6 and 1.9 sigma of the loop's own offset clear of zero at tt and ss
       (the loop alone, 30 samples each). Listed in signoff/pending.
   * - L2
     - The amplitude exceeds a third of OTA1's range. It follows n UT and, because the loop's
       gain is finite, the level that o must reach: 106 mV at ff, 85 C, 1.62 V, and 132 mV in
       seed 8 at tt (one sigma of 42 mV for the loop alone at tt).
     - fault
     - A threshold from an I R drop instead of n UT and more gain in the error amplifier.
     - testmode bench (v1_amp_mv), printed at every corner.
     - fixed by the two-stage amplifier: V1 holds 63 to 93 mV at ss, ff and the five test-mode
       crossings (testmode bench, signoff sim on d089fb0).
   * - L3
     - The count error at ff, 1.62 V follows fosc/fc (0.749) and one count of quantisation.
     - risk
     - As L2.
     - testmode bench at ff, 85 C, 1.62 V (signoff sim).
     - see L9.
   * - L4
     - osc_start was taken against the settled envelope of the last 20 periods, so a dying
       oscillation (seed 4 settles near 3 mV) passed.
     - risk
     - The oscillation measurement now fails when the settled envelope is under a tenth of its
       peak or still moves by more than 20% over the last 20 periods.
     - unit tests of the oscillation measurement (dying and still-falling records).
     - fixed in the measurement. Run on the review's own records, it now rejects seeds 4 and 18
       (envelope still moving by 88% and 22%) and still measures the nominal run and seed 8. testmode
       on mismatch samples is not run in CI, because it takes about 6 minutes a sample, and is
       listed in signoff/pending.
   * - L5
     - The start overshoots to about 250 mV at tt for about 400 ns, and low-amplitude samples
       settle more slowly.
     - risk
     - A preset of o near a margin of 1.4, or a stated wait before the count.
     - testmode bench, whose count starts 1.0 us after test mode is asserted (1.5 us into the
       record).
     - open. The nominal runs settle about 0.7 to 0.9 us after test mode is asserted. The wait
       goes into the datasheet.
   * - L6
     - cmloop breaks the loops at the zero-amplitude operating point, where OTA2 runs at about
       36 uA at tt. Once the oscillation settles OTA2 runs at about 15 uA, which is not measured.
     - risk
     - cmloop also with o held at its settled level. A 2 us test-mode run, started by a 1 uA
       kick across V1, gives o's mean over its last 400 ns (it must move less than 10 mV against
       the 400 ns before), and the loops are broken again at the operating point with o held there.
     - cmloop bench at ss, tt and ff (signoff sim, extracted core), own rows pm_v1_settled and
       pm_out_settled.
     - met: 55.4, 62.2 and 69.8 deg at V1 and 50.2, 57.4 and 69.1 deg at the output at ss, tt and
       ff, with o at 0.282, 0.357 and 0.395 V and V1 at 54, 81 and 81 mV peak. At ss the V1 loop's
       T is negative at DC, as the output loop's is in both modes at ss and tt.
   * - L7
     - The loop adds 5.0 to 5.6 fF a side to V1 in filter mode and 12.3 to 13.7 fF in test mode,
       about 0.5% of C1 between the modes. In test mode the supply reads 1.55 mW at tt, of which
       the loop takes about 160 uA.
     - remark
     - none needed. The specification has no row for test-mode power.
     - caps bench (C1 in both modes).
     - noted. C1 changes by +0.90, -0.82 and -0.86% between the modes with the loop in place.
   * - L8
     - At ff, -40 C o rested above vnref, so OTA2 stayed below its start and the count read 0.
     - fault
     - Two-stage error amplifier, o rests at ground.
     - count_error at ff_cold, ff_cold_lv, ff_zero; osc_start, start_margin at the first two.
     - fixed.
   * - L9
     - fosc/fc fell from 0.846 (ff, -40 C) to 0.782 (ss, 85 C, 1.62 V).
     - fault
     - Test-mode capacitors on V1 behind channels that rise hot.
     - count_error at ss, ff and five crossings.
     - fixed: 0.11 to 1.60%.

Review of the drawn core
------------------------

The drawn core and its budgets were reviewed by reading the CI run of a clean clone, the netlists
and the records, with held-out runs in a scratch copy on the extracted core (a two-pole fit of the
trim bench's AC response at every trimmed code, the caps bench at the trimmed codes and without
the gate-capacitance copy, the test mode on a fresh mismatch draw at ss). A second pass recomputed
the revised budgets by hand. K1 to K3 and E1 to E5 were taken up by the capacitance budget below.
The others stand open here and in signoff/pending where they have a row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1
     - Q at the trimmed code is 0.90 to 0.95 at every corner and crossing, with 1.0 to 1.2 dB of
       peaking, because C1 is 1.73 times C2 and the losses, not the ratio, set Q.
     - high
     - C1 down to its floor and C2 set for Q 0.707 with the measured losses.
     - the datasheet's two-pole fit at each corner; own Q and peaking rows once the capacitance
       budget is redone.
     - fixed: own rows flat_q and flat_peaking at every corner and crossing. Q 0.715, 0.734 and
       0.736 at ss, tt and ff (trim bench, extracted core), see the capacitance budget.
   * - K2
     - The gate-capacitance copy adds 461 fF a side to C1 in filter mode, so the MIM is only 18%
       of C1.
     - high
     - Match the modes by keeping test-mode C1 down, not by raising filter-mode C1.
     - caps bench in both modes at every corner.
     - fixed: the copy is gone, and C1 holds no MIM.
   * - K3
     - IM3 misses by 6.7 dB at ss. The NMOS triode halves carry about two thirds of the Gm.
     - high
     - Linearity budget per half: balanced halves, cold-end overdrive, then current.
     - im3 at every corner and at the crossings' highest trimmed code.
     - open: balanced halves reached -42.0 dBc at ss but broke cutoff_match. im3 pending at
       -34.7 dBc, with an im3 row in signoff/crossings.toml, also pending.
   * - K4
     - The level loop's dead zone is about as wide as its own offset, so mismatch samples stop
       oscillating in test mode.
     - high
     - Dead zone three sigma of the loop's offset away from zero amplitude.
     - testmode on mismatch samples at ss and tt.
     - open: testmode_mismatch pending.
   * - K5
     - The README's C1 change between modes came from a run made before the level loop existed.
     - medium
     - Every figure names the commit of its run and is taken again when the circuit changes.
     - the datasheet generator, which names its run; the caps bench in CI.
     - fixed: the README gives C1's change at the trimmed codes from the caps deck inside the
       model bench, +4.13%, +1.66% and +1.43% at ss, tt and ff (CI run of 729cd15), and the
       datasheet names the run of every figure.
   * - K6
     - CI over its 30-minute aim, and pip refused on a Python that the distribution manages.
     - medium
     - CI within its aim, with a virtual environment of its own.
     - the clean-clone CI run.
     - open: 36 minutes on 8 cores for 5986f6a, over the aim, and no virtual environment yet.
   * - K7
     - The failures document and this review are long.
     - low
     - A short table and short notes.
     - reading.
     - open.
   * - E1
     - C1 of 1.4 pF is below its floor of devices and wiring (about 1.48 pF).
     - high
     - C1 budgeted part by part, near 1.6 pF.
     - the budget table; caps bench.
     - fixed: C1 is 1.41 to 1.46 pF with no MIM.
   * - E2
     - At Q 0.707 the count follows Q one for one, so the MIM corners move the count by up to
       2.8%.
     - high
     - Q's spread within 1% of typical, the same MIM share in C1 and C2.
     - Q spread over corners; count_error.
     - partly: no MIM in either node, Q spreads by 3.5%, count error 2.35% at most.
   * - E3
     - Without the copy OTA2's gates still move C1 by 10 to 20% between modes.
     - high
     - A match that tracks OTA2's degeneration.
     - caps bench in both modes at the trimmed codes.
     - not built: the step spreads by 40 fF and the count holds (capacitance budget).
   * - E4
     - Less C1 takes the V1 common-mode loop in test mode to about 45 deg at ss.
     - high
     - Steering gain scaled with the capacitance.
     - pm_v1, pm_v1_test and pm_v1_settled at ss.
     - fixed by common-mode damping quads instead; 68 deg or more at ss.
   * - E5
     - The listed levers leave IM3 0.3 to 4.6 dB short at ss.
     - high
     - IM3 budgeted per lever with C recomputed at each current.
     - im3 at every corner; OTA block runs at ss per lever.
     - budgeted: the lever table. IM3 stays pending.

Capacitance budget
------------------

The drawn core's response was made flat by taking C1 down to what its devices and wiring put on
V1, with no MIM, and by making C2 a PMOS capacitor, so that neither node holds a MIM and the cap
corners leave Q alone. Figures are a side at 50 MHz and the trimmed code, from ``signoff sim`` on
the extracted core with the triode halves at N 3.2 and P 4.5 um (caps, trim, model, cmloop, im3,
testmode, noise and power benches) unless a line names another run. The device share is the
schematic core's (caps bench at tt, --schematic, code 80), and wiring is the extracted total less
that share.

.. list-table::
   :header-rows: 1

   * - Item
     - ss
     - tt
     - ff
   * - C1, filter mode (fF)
     - 1445
     - 1463
     - 1496
   * - of which devices (OTAs, switches, bridge dummy, clamps, quads about 15 fF), wiring, MIM
     -
     - 942, 521, 0
     -
   * - C1 step to test mode (fF)
     - +484 (+33.5%)
     - +444 (+30.3%)
     - +454 (+30.3%)
   * - C2, filter mode (fF)
     - 1384
     - 1607
     - 1670
   * - of which PMOS capacitor, OTAs and the 200 fF load, wiring, MIM
     -
     - 1417, 190, 0
     -
   * - C2 step to test mode
     - +1.0%
     - +0.76%
     - +0.83%
   * - Gm at the trimmed code (uS, model bench) and code
     - 421, 51
     - 446, 132
     - 455, 181
   * - Q and peaking (trim bench, two-pole fit)
     - 0.715, 0.05 dB
     - 0.734, 0.06 dB
     - 0.736, 0.04 dB
   * - count error (testmode bench, factor 1.2225 taken at tt)
     - 0.33%
     - (factor)
     - 2.35%
   * - common-mode C at V1 and Vout, filter / test (fF)
     - 964 / 1053, 1062
     - 966 / 1080, 1289
     - 1002 / 1099, 1372
   * - pm_v1, pm_out, pm_v1_test, pm_out_test, settled V1 and Vout (deg)
     - 85.5, 84.9, 73.1, 78.8, 76.8, 70.9
     -
     -
   * - IM3 (dBc)
     - -34.7
     - -37.6
     - -38.0
   * - noise at 10 MHz (pA/rtHz), power (mW)
     -
     - 1.22 mW
     - 8.22

Q spreads by 3.5% over the corners and crossings (0.715 at ss to 0.740 at ff_high_lv), against the
plan's 1%. The count's sensitivity d ln fc / d ln Q is 0.94 at Q 0.73, so that spread is worth
about 3.3% of count. The count error still holds at 2.35% at most, because the C1 step is larger
at ss and moves the count the other way. The step spreads by 40 fF over ss, tt and ff, 2.7% of C1.
The mode match by a dummy of OTA2's inputs with swapped bias was therefore not built. It would add
about 460 fF to C1 in filter mode, since OTA2's degeneration is still bypassed in test mode.

The common-mode loops lost their margin with C1's MIM (24 to 49 deg at ss). Scaling the
amplifiers' steering gain down did not work, because OTA1 and OTA3 close a positive ring on the
common mode through their source nodes, and the gain it takes away breaks the latched state under
mismatch. A quad of a diode pair and a cross-coupled pair at each of V1 and Vout damps only the
common mode, and restored every margin (failures document, common-mode loops after C1 lost its
MIMs).

IM3 at ss, by lever (one OTA at ss through the model bench's blocks, and the whole circuit). No
point met IM3 with a flat response, the count within 3% and every met row kept, so im3 stays
pending with -34.7 dBc at ss.

.. list-table::
   :header-rows: 1

   * - Lever
     - Lone OTA, equal Gm
     - Whole circuit, IM3 at ss
   * - C1 at its floor and a flat response (Gm from 462 to about 420 uS)
     - not run
     - -33.3 to -35.6 dBc (provisional netlist of a1c4567)
   * - balanced N and P triode halves (N 3.2 to 2 um, P 5.6 to 12 um)
     - -13 dB
     - -42.0 dBc, not kept: cutoff_match 2.55%
   * - narrower N, moderate P (N 2, P 5.6 um; N 2.4, P 7 um)
     - not run
     - -41.3 and -40.2 dBc, not kept: ff_high_lv out of trim range
   * - cold-end overdrive 1.26 and 1.12 times, on balanced halves
     - about +1 dB (1.26 times)
     - -44.5 and -43.2 dBc, not kept: ff_high_lv out of trim range
   * - P overdrive 1.26 and 1.5 times, P at 9.5 and 8 um
     - not run
     - -41.8 dBc (1.26 times), not kept: cutoff_match 2.13% and 1.88%, out of trim range
   * - P halves at 4.5 um instead of 5.6, for cutoff_match
     - not run
     - -34.7 dBc, kept
   * - the damping quads (Vout quad at W 2, L 4)
     - not run
     - no change within 0.5 dB
   * - current
     - not run
     - not run

Headroom windows
----------------

Window 1 is the stack at ss, -40 C, 1.62 V with 150 mV per side of output on OTA3's inputs. Window 2
is the input devices' own saturation at ff, 85 C, at 1.98 V and at 1.62 V. Both come from the im3
bench, which trims the circuit, drives two tones of 150 mV peak differential output each, and
prints the smallest Vds - Vdsat of each group of devices over the analysis window.

.. list-table:: Smallest saturation margin in mV (im3 bench)
   :header-rows: 1

   * - Run
     - OTA
     - NMOS input
     - PMOS input
     - NMOS tail
     - PMOS tails
     - IM3 (dBc)
   * - ss, -40 C, 1.62 V, first run
     - 1 / 2 / 3
     - 300 / 378 / 431
     - 375 / 149 / 312
     - 68 / 70 / 0.5
     - 155 / 173 / 119
     - -31.1
   * - ss, -40 C, 1.62 V, matched amplifier
     - 1 / 2 / 3
     - 303 / 386 / 442
     - 383 / 144 / 323
     - 83 / 86 / 7.8
     - 143 / 164 / 103
     - -35.1
   * - ss, -40 C, 1.62 V, 75 uA tails (not kept), code 32
     - 1 / 2 / 3
     - 355 / 513 / 384
     - 370 / 526 / 381
     - 87 / 86 / 23
     - 153 / 158 / 65
     - -36.7
   * - ff, 85 C, 1.98 V, 75 uA tails (not kept), code 98
     - 1 / 2 / 3
     - 211 / 371 / 247
     - -85 / 72 / -45
     - 250 / 249 / 167
     - 795 / 792 / 724
     - -52.6
   * - ff, 85 C, 1.98 V
     - 1 / 2 / 3
     - 202 / 356 / 243
     - -91 / 56 / -52
     - 261 / 260 / 186
     - 814 / 812 / 749
     - -51.8
   * - ff, 85 C, 1.62 V
     - 1 / 2 / 3
     - 198 / 317 / 244
     - -91 / 23 / -60
     - 251 / 250 / 178
     - 473 / 474 / 406
     - -48.0

What the runs show and what was changed after them:

- The first window-1 run left OTA3's NMOS tail at 0.5 mV. An operating point at ss showed vn
  36 mV below vnref although the amplifier was not at its limit. The drain of its reference
  device sat at ground while the other sat on a diode, and the 0.6 V difference in Vsd made a
  systematic offset. A matching diode now loads the reference device. vn then sits 14 mV below
  vnref, the NMOS tail keeps 7.8 mV and IM3 at ss goes from -31.1 to -35.1 dBc. IM3 at tt went
  from -39.8 dBc before this change and the shorter steering devices to -41.7 dBc after both. The
  ff runs above are after this change.
- A higher vnref was tried next (its triode at L 2.25 and 2.5 um instead of 2.05 um). It gave the
  NMOS tail 18 and 37 mV at ss and IM3 -35.7 and -35.4 dBc, but the trim search at ss then landed
  on code 0, at the edge of the range, so it was not kept.
- Window 2 fails at the PMOS inputs of OTA1 and OTA3 at both supplies, so the input device's own
  VSG at ff, 85 C sets it and not the supply. Fixing it means trading PMOS input width for VSG,
  which costs window 1 at ss. Both windows stay open, and im3 stands in signoff/pending for ss.

IM3 and the OTA current
-----------------------

The im3 row is missed at ss. After the test-mode change the trim search there lands on code 38,
and the im3 bench reads -32.4 dBc with OTA3's NMOS tail keeping 46.6 mV. To find the dominant
term, each suspect was made ideal in a scratch copy of the whole circuit at ss, with the code held,
OTA3 alone modified unless the table says otherwise, and the tones set for 150 mV each from the
gain at 10.5 MHz. The first set ran while the high clamps were in the circuit, the second after the
recovery circuit replaced them.

.. list-table:: Suspects made ideal, scratch runs at ss (IM3 in dBc)
   :header-rows: 1

   * - Suspect made ideal
     - Run
     - Before
     - After
   * - Triodes as linear resistors of their operating-point value (2.60 and 10.3 kohm a half)
     - code 7, high clamps
     - -36.25
     - -36.79
   * - NMOS and PMOS tails as ideal sources at the same current
     - code 7, high clamps
     - -36.25
     - -39.92
   * - NMOS tail alone
     - code 7, high clamps
     - -36.25
     - -40.01
   * - PMOS tails alone
     - code 7, high clamps
     - -36.25
     - -36.20
   * - Tails ideal at twice the current
     - code 7, high clamps
     - -36.25
     - -41.80
   * - Triodes as linear resistors
     - code 6, recovery circuit
     - -35.87
     - -36.68
   * - NMOS and PMOS tails as ideal sources at the same current
     - code 6, recovery circuit
     - -35.87
     - -36.84
   * - NMOS tail alone
     - code 6, recovery circuit
     - -35.87
     - -37.15
   * - PMOS tails alone
     - code 6, recovery circuit
     - -35.87
     - -35.75
   * - Tails ideal at twice the current
     - code 6, recovery circuit
     - -35.87
     - -43.24
   * - Real tails at 90 uA per side in all three OTAs
     - code 6, recovery circuit
     - -35.87
     - -40.25

What the runs show:

- The triode is not the dominant term, and neither is the PMOS tail. Once the NMOS tail had more
  than 8 mV of margin, making every tail ideal at the same current gained only 1 dB.
- Twice the current gains 7.4 dB. At ss the NMOS half carries most of the Gm (2.60 against
  10.3 kohm a half), so at the two-tone peak it delivers nearly its whole tail current and its
  input device comes close to cutting off. The current per side is the lever.
- Tail noise reaches the nodes as current, so the noise row caps that current. The noise bench at
  ff grows close to sqrt(I) with the current, which says the tails dominate it.

The OTA current was then swept with all three OTAs identical and every tail, steered device and
fixed PMOS device scaled in width at the same length, so the tails keep their Vdsat and the
quarter steering. The common-mode amplifier was left as it was.

.. list-table:: OTA current per side (im3 bench at ss, noise bench at ff, schematic)
   :header-rows: 1

   * - Current
     - Code at ss
     - IM3 at ss (dBc)
     - OTA3 NMOS tail margin (mV)
     - OTA3 PMOS tails margin (mV)
     - Noise at ff (pA/rtHz)
   * - 60 uA
     - 38
     - -32.4
     - 46.6
     - 73.1
     - 8.53
   * - 75 uA
     - 32
     - -36.7
     - 23.3
     - 65.1
     - 9.67
   * - 80 uA
     - 31
     - -39.0
     - 26.8
     - 50.0
     - 10.06
   * - 90 uA
     - 30
     - -41.4
     - 18.9
     - 43.9
     - 10.73
   * - 75 uA, 15 uA steered
     - 32
     - -37.8
     - 32.0
     - 53.5
     - not run
   * - 90 uA, PMOS tails at L 2
     - not run
     - not run
     - not run
     - not run
     - 10.61

Of the raised currents only 75 uA keeps the noise row. There the other rows read as follows
(schematic, each bench at the corner named):

.. list-table:: Whole circuit with 75 uA tails against the present 60 uA
   :header-rows: 1

   * - Row
     - Bench and corner
     - 60 uA
     - 75 uA
   * - im3
     - im3, ss / tt / ff
     - -32.4 / -41.1 / -51.8
     - -36.7 / -45.9 / -52.6
   * - noise
     - noise, ss / tt / ff
     - 6.77 / not run / 8.53
     - 7.65 / 8.77 / 9.67
   * - power
     - power, tt
     - 0.949 mW
     - 1.111 mW
   * - centre
     - trim, tt
     - 49.3 MHz
     - 51.2 MHz (code 59)
   * - powerup
     - startup, ss
     - 1.82 us
     - 1.82 us
   * - pm_v1 and pm_v1_test
     - cmloop, tt
     - 61.1 and 52.6 deg
     - 53.9 and 38.2 deg
   * - osc_start
     - testmode, ss / tt / ff
     - 432 ns at ss
     - 430 / 251 / 234 ns
   * - fosc/fc
     - testmode, ss / tt / ff
     - 0.898 / 0.881 / 0.841
     - 0.956 / 0.942 / 0.882

The larger tails cost the test-mode loop at V1 12 deg of phase at tt. Keeping the steered devices at
15 uA (fixed PMOS at W 240) held its unity gain at 17.5 MHz but left 43.6 deg, and returning OTA2's
test-mode bias to its old current as well gave 43.7 deg. With the tails' junction areas held at
their 60 uA values it was 44.0 deg, so neither the steering, OTA2's test-mode bias nor the tails'
junctions explain the loss, and the cause is not yet known. The test-mode frequency also moves,
because OTA1 and OTA3 now compress later and V1 swings 220 mV at tt instead of 168 mV. Taken against
a factor fixed again at tt, these ratios would put the count about 1.5% high at ss and 6.4% low at
ff. The circuit therefore stays at 60 uA until the loop at V1 in test mode has margin for the larger
tails, and im3 stays pending.

The drawn core
--------------

The first extraction moved three things that the schematic had not shown. The V1 and Vout wiring
(about 390 and 250 fF a node) pulled the middle code to 44.2 MHz at tt and left ff_high_lv short
of 50 MHz at the top code. Giving that capacitance back from the MIMs is limited by the
common-mode loops in test mode, which need C1's capacitance to ground, so the V1 loop in test mode
now reads 49.99 deg at ss (CI run of 14fad74, pending). OTA2's wiring bridges V1p and V1n in test
mode, so C1 changes by 4.3% between the modes at ss on the first drawn core. Magic's one device a
finger made the transients eight times slower, which the joined netlist removes. The failures
document records the sizes tried.
