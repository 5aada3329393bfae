Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with ``make crossings`` on the schematic of commit 23cec86, whose circuit is the one
in the README's table. Slow and cold is the locked
ss corner (ss, 1.62 V, -40 C, high passives). Fast and hot at low supply is ff at 85 C with its low
passives and the supply at 1.62 V. The two passives crossings are ss at 1.62 V, -40 C with low
passives (ss_low) and ff at 1.98 V, 85 C with high passives (ff_high). The benches stand for the
blocks as follows:

- trim: the bias DAC and the core, cutoff against every code;
- gain: the OTA, Vout/V1 at 10 kHz in filter and test mode;
- im3: the OTAs' linear range and saturation margins at the highest trimmed code of each corner;
- startup: the recovery circuit and the DAC's start-up, from the ramp and both forced latches;
- testmode: the shunt, OTA2's test-mode bias, the comparator and the counter;
- startmargin: OTA2's test-mode bias and the shunt against every loss at V1 and Vout, at small
  signal.

The trim and startmargin benches also run in CI at ss_low, ff_high and ff_high_lv (ff, 85 C,
1.62 V, high passives), as rows of signoff/crossings.toml.

The startmargin bench joined the list after the run below. Its figures at ss_low, ff_high and
ff_high_lv (1.31, 1.25 and 1.16 against 1.4) were taken one corner at a time through a copy of
signoff/crossings.toml with the bench added, and are recorded in the failures document.

Results
-------

Every figure is from the schematic. Trimmed code and cutoff come from each bench's own trim search.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - ss (slow, cold)
     - ff at 1.62 V
     - ss_low
     - ff_high
   * - trim
     - trimmed code, cutoff (MHz)
     - 63, 49.96
     - 134, 49.90
     - 36, 50.04
     - 173, 49.94
   * - trim
     - largest step (%)
     - 1.29
     - 1.36
     - 1.40
     - 1.76
   * - gain
     - Vout/V1 at 10 kHz, filter / test (dB)
     - 30.9 / 30.9
     - 22.8 / 22.9
     - 31.0 / 31.0
     - 22.9 / 22.9
   * - im3
     - IM3 (dBc)
     - -33.5
     - -43.7
     - -35.5
     - -39.8
   * - im3
     - smallest margin, OTA1 PMOS input / OTA3 NMOS tail (mV)
     - 353 / 36
     - -92 / 276
     - 356 / 29
     - -93 / 286
   * - startup
     - powerup (us)
     - 0.88
     - 1.07
     - 0.88
     - 0.76
   * - testmode
     - start (ns)
     - 448
     - 380
     - 361
     - 340
   * - testmode
     - fosc/fc, count
     - 0.871, 87
     - 0.815, 81
     - 0.853, 85
     - 0.838, 84
   * - testmode
     - count error (%)
     - 2.26
     - 4.71
     - 0.30
     - 1.29

What the runs show
------------------

- Every block starts at every crossing: the powerup settles within 1.1 us and the test mode
  oscillates within 450 ns.
- The trim reaches 50 MHz within 0.2% at all four, with steps of 1.8% or less.
- IM3 misses -40 dBc at ss (-33.5 dBc) and at ss_low (-35.5), where the locked row already stands in
  signoff/pending, and at ff_high by 0.2 dB (-39.8 dBc at code 173, the highest trimmed code of
  the crossings). The ff_high case is listed in signoff/pending.
- The count error misses 3% at ff at 1.62 V (4.7%), where fosc/fc is 0.815 against 0.852 at tt.
  It is listed in signoff/pending beside the locked count_error row, which misses at ff too.
- Headroom window 2 is open at both fast crossings, with OTA1's PMOS inputs 92 and 93 mV into
  triode at the two-tone peak, and the integrator gain is 23 dB there (F6 in the design review).
- Three runs exit non-zero from ``signoff sim`` because a row of the locked configuration misses
  there: trim at ss (signoff sim prints centre, a tt-only row, at every corner), im3 at ss and
  testmode at ff at 1.62 V. Their figures were all measured. The copy of signoff/crossings.toml
  judges only the trim rows, so its other benches print without a verdict.

Test mode with the level loop
-----------------------------

The testmode and startmargin benches ran again at the fast crossings once the level loop was in
place, with the core extracted: ff, 85 C, 1.62 V through ``signoff sim`` on
signoff/tafbiquad.toml, and the three passives crossings through a copy of signoff/crossings.toml
with the startmargin bench added. The failures document (test-mode level loop) lists the
figures. On the loop's own branch, before the core was rewired, ff_high_lv trimmed at code 255 and
its start margin was 1.28. On the merged circuit it trims at code 210 and the margin is 1.83, with
1.86 at ss_low and 1.92 at ff_high, so the startmargin bench now runs at these crossings as a row
of signoff/crossings.toml. At ff, 85 C, 1.62 V the count error is 3.85% (count 74, fosc/fc 0.749)
and V1 swings 106 mV, and both are listed in signoff/pending.
