Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow,
outside CI, with ``make crossings`` on the schematic of commit 23cec86. Slow and cold is the locked
ss corner (ss, 1.62 V, -40 C, high passives). Fast and hot at low supply is ff at 85 C with its low
passives and the supply at 1.62 V. The two passives crossings are ss at 1.62 V, -40 C with low
passives (ss_low) and ff at 1.98 V, 85 C with high passives (ff_high). The benches stand for the
blocks as follows:

- trim: the bias DAC and the core, cutoff against every code;
- gain: the OTA, Vout/V1 at 10 kHz in filter and test mode;
- im3: the OTAs' linear range and saturation margins at the highest trimmed code of each corner;
- startup: the recovery circuit and the DAC's start-up, from the ramp and both forced latches;
- testmode: the shunt, OTA2's test-mode bias, the comparator and the counter.

The trim bench also runs in CI at ss_low, ff_high and ff_high_lv (ff, 85 C, 1.62 V, high
passives), as rows of signoff/crossings.toml.

Results
-------

RESULTS_TABLE

What the runs show
------------------

FINDINGS
