Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with ``make crossings`` on commit 64c8128, with the core drawn and extracted and the
other blocks from their schematics. Slow and cold is the locked ss corner (ss, 1.62 V, -40 C, high
passives). Fast and hot at low supply is ff at 85 C with its low
passives and the supply at 1.62 V. The two passives crossings are ss at 1.62 V, -40 C with low
passives (ss_low) and ff at 1.98 V, 85 C with high passives (ff_high). The benches stand for the
blocks as follows:

- trim: the bias DAC and the core, cutoff against every code;
- gain: the OTA, Vout/V1 at 10 kHz in filter and test mode;
- im3: the OTAs' linear range at the highest trimmed code of each corner;
- startup: the recovery circuit and the DAC's start-up, from the ramp and both forced latches;
- testmode: the shunt, OTA2's test-mode bias, the comparator and the counter;
- startmargin: OTA2's test-mode bias and the shunt against every loss at V1 and Vout, at small
  signal.

The figures below were taken before the capacitance budget was redone (C1 without a MIM, C2 a PMOS
capacitor, the common-mode damping quads, the P triode halves at 4.5 um and 60 fixed DAC units),
and make crossings has not been run again since.

The trim and im3 benches also run in CI at ss_low, ff_high and ff_high_lv (ff, 85 C, 1.62 V,
high passives), as rows of signoff/crossings.toml. The startmargin bench runs there and at ff at
-40 C with 1.98 and 1.62 V (ff_cold, ff_cold_lv, low passives), and the testmode bench at ff_cold,
ff_cold_lv, ff at 0 C, 1.8 V (ff_zero), ss at 85 C, 1.62 V (ss_hot_lv, high passives) and
ff_high_lv. The caps bench has no row there and does not run in CI. The README gives the figures.

Results
-------

Every figure is from the extracted core. Trimmed code and cutoff come from each bench's own trim
search.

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
     - 65, 50.03
     - 144, 50.03
     - 44, 50.05
     - 174, 50.00
   * - trim
     - largest step (%)
     - 1.16
     - 1.34
     - 1.17
     - 1.72
   * - gain
     - Vout/V1 at 10 kHz, filter / test (dB)
     - 31.0 / 30.9
     - 22.8 / 22.9
     - 31.1 / 31.0
     - 22.8 / 22.8
   * - im3
     - IM3 (dBc)
     - -33.3
     - -41.8
     - -34.8
     - -39.5
   * - startup
     - powerup (us)
     - 0.84
     - 0.97
     - 0.84
     - 0.70
   * - testmode
     - start (ns)
     - 535
     - 245
     - 308
     - 215
   * - testmode
     - fosc/fc, count
     - 0.782, 79
     - 0.749, 74
     - 0.779, 78
     - 0.756, 75
   * - testmode
     - V1 amplitude (mV peak)
     - 54
     - 106
     - 54
     - 97
   * - testmode
     - count error (%)
     - 2.66
     - 3.85
     - 1.32
     - 2.47
   * - startmargin
     - start margin
     - 2.03
     - 1.71
     - 1.86
     - 1.92

What the runs show
------------------

- Every block starts at every crossing. The powerup settles within 1 us and the test mode
  oscillates within 540 ns. The start at ss is from a later testmode run at ss with the start
  taken inside a whole period (failures document, Measurement code), because the run above read
  289 ns on an excursion of Vout. The ss_low figure was read the former way and was not run
  again.
- The trim reaches 50 MHz within 0.1% at all four, with steps of 1.8% or less.
- IM3 misses -40 dBc at ss (-33.3 dBc) and at ss_low (-34.8), where the locked row already stands
  in signoff/pending, and at ff_high by 0.5 dB (-39.5 dBc at code 174, the highest trimmed code of
  the crossings). The ff_high case is listed in signoff/pending.
- The count error misses 3% at ff at 1.62 V (3.85%, fosc/fc 0.749), and V1 swings 106 mV there,
  over a third of OTA1's linear range. Both are listed in signoff/pending. At ff_high V1 swings
  97 mV.
- The start margin is 1.71 or more, and the three passives crossings hold it as rows of
  signoff/crossings.toml in CI (ff_high_lv there has high passives, so its figure differs from the
  column above).
- The integrator gain is 23 dB at both fast crossings. The im3 bench no longer prints the
  saturation margins at the two-tone peak, so headroom window 2 was not measured again in this run.
  It stays in signoff/pending (F6 in the design review).
- Three runs exit non-zero from ``signoff sim`` because a row of the locked configuration misses
  there: trim at ss (signoff sim prints centre, a tt-only row, at every corner, and reads 60.6 MHz
  at code 128), im3 at ss and testmode at ff at 1.62 V. Their figures were all measured. The copy
  of signoff/crossings.toml judges only the trim and startmargin rows, so its other benches print
  without a verdict.
