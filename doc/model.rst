Model of the filter
===================

The model is the differential half-circuit of one side, in Python with numpy only (``model/``).
Node V1 carries C1 and G1, node Vout carries C2 and G2, OTA1 integrates V1 onto Vout and OTA3
feeds Vout back to V1. Currents and voltages are per side, and the differential transimpedance is
twice the half-circuit's.

Equations
---------

- Node admittances: Y11 = s C1 + G1 and Y22 = s C2 + G2. G1 holds OTA2's Gm as the damping, the
  outputs of OTA2 and OTA3, the mixer's 100 kohm and OTA1's input. C2 holds the 200 fF load.
- Transadmittances in the lead form: Gm(s) = Gm (1 + s tau), through one reading at 50 MHz.
- Response: H(s) = Gm1(s) / D(s) with D = Y11 Y22 + Gm1(s) Gm3(s). D stays a quadratic
  a2 s^2 + a1 s + a0 with a2 = C1 C2 + Gm1 Gm3 tau1 tau3, a1 = C1 G2 + C2 G1 + Gm1 Gm3 (tau1 + tau3)
  and a0 = G1 G2 + Gm1 Gm3, so f0 = sqrt(a0/a2)/2 pi and Q = sqrt(a0 a2)/a1. The lead adds to a1
  and lowers Q. Ideal OTAs (G1 = Gm, G2 = 0, no lead) give w0 = Gm/sqrt(C1 C2) and
  Q = sqrt(C1/C2).
- Cutoff: the lowest frequency where abs(H) falls 3 dB below its DC value.
- Noise at 10 MHz: each OTA's output noise is a floating current across its outputs. OTA2's and
  OTA3's land at V1 beside the input, OTA1's at Vout and is referred back through
  abs(Y11/Gm1). The mixer adds 4kT/100 kohm.
- IM3: each OTA follows i = g1 v + g3 v^3. OTA3 sees Vout, OTA1 and OTA2 see
  V1 = Y22 Vout / Gm1. For output tones Va and Vb the product at 2 fa - fb is
  3/4 g3 Va^2 conj(Vb), and Vout there is (Gm1 I_V1 + Y11 I_Vout) / D. The worse of the two
  products counts.
- Test-mode frequency: the same equations with the test-mode node values. G1 settles where the
  imaginary part of D(jw) vanishes, G1 = -(C1 G2 + Gm1 Gm3 (tau1 + tau3)) / C2, and then
  w^2 = (G1 G2 + Gm1 Gm3) / (C1 C2 + Gm1 Gm3 tau1 tau3).

Loop transadmittances
^^^^^^^^^^^^^^^^^^^^^

Gm1 and Gm3 are taken from the drawn core's own two-port at 50 MHz, Gm1 = -Y21 and Gm3 = Y12,
which the caps deck prints. Two terms make them differ from one OTA measured alone:

- each OTA's input overlap lies between V1 and Vout, like the other OTA's forward path, so the
  loop sees OTA1's forward less OTA3's reverse (and the reverse of that for Gm3);
- the drawn OTAs carry more capacitance at their source nodes than the schematic OTA, which
  raises the lead from 109 ps to 352 and 229 ps at tt. A coupling between V1 and Vout would only
  move the two leads apart, while here their sum rises.

The model also prints the cutoff from the OTA blocks' transadmittances alone (fc_blocks_mhz),
which reads 1.8 to 2.6% high over the corners and crossings. The failures document (model
cutoff from the schematic OTA) has the numbers.

Parameters
----------

The model reads one JSON file, in SI units, that the model bench writes into its run folder
(model_trimmed.json and model_middle.json). A missing file, a missing or unknown key, or a value
that is not a finite number stops the run. ``python3 -m model FILE`` prints the figures.

.. list-table::
   :header-rows: 1

   * - key
     - contents
     - source
   * - filter, test
     - c1, g1, c2, g2 and the loop transadmittances gm1, gm3 as [real, imaginary], a side, 50 MHz
     - caps deck on the core as simulated, at the code
   * - ota1 to ota3
     - forward and reverse admittance at 50 MHz, g3, output noise current at 10 MHz
     - model_ota deck: three schematic OTAs biased by the DAC at the code, each at its own nodes'
       common modes and cm_in level in the whole circuit (model_op deck)
   * - frequency_hz, temperature_c, mixer_ohm
     - 50 MHz, the corner's temperature, 100 kohm
     - the bench

g3 comes from a fit of i = g1 v + g3 v^3 + g5 v^5 to the odd part of a DC sweep over 150 mV a side,
the two-tone peak at OTA3's input. The lead form fits the blocks' loop transadmittance within 0.6
to 1.4% from 10 to 100 MHz (lead_fit_pct at ff and ss).

Model bench
-----------

The command bench ``model`` (benches/model_bench.py) finds the trimmed code with the whole
circuit's trim search, runs the operating point, the OTA blocks and the caps deck at that code and
at code 128, writes both parameter files and runs the model. It prints fc_error_pct against the
transistors' cutoff at the same code, and fc_mid_mhz for the model_centre row. A run took 54, 61
and 50 s at ss, tt and ff (signoff sim on b90db05, one ngspice run at a time).

Results on the corners, model against the whole circuit's benches. The model figures come from
``make model-im3 model-count`` on 9ae8165 (core extracted, other blocks from their schematics),
and ``signoff sim`` of the model bench at each corner on b90db05 gave the same figures. The
benches' noise, IM3 and fosc/fc are the README's, from the CI run of 2749637. At code 128 at tt
the model reads 52.19 MHz against 52.38 MHz (model_centre, b90db05). The CI run of a clean clone of
729cd15 gave the same figures: model_cutoff 0.027%, 0.243% and 0.211% at ss, tt and ff, and
model_centre 52.19 MHz.

.. list-table::
   :header-rows: 1

   * - figure
     - ss
     - tt
     - ff
   * - trimmed code
     - 65
     - 110
     - 149
   * - cutoff, transistors (MHz)
     - 50.02
     - 49.95
     - 50.07
   * - cutoff, model (MHz)
     - 50.03
     - 49.82
     - 49.96
   * - error (%)
     - 0.03
     - 0.24
     - 0.21
   * - Q, f0 (MHz), model
     - 0.957, 39.9
     - 0.999, 39.1
     - 0.972, 39.7
   * - noise at 10 MHz, model / noise bench (pA/rtHz)
     - 7.08 / 7.04
     - 7.75 / 7.77
     - 8.26 / 8.27
   * - IM3 at 150 mV, model / im3 bench (dBc)
     - -37.95 / -33.27
     - -41.89 / -39.04
     - -41.74 / -43.80
   * - fosc/fc, model / testmode bench
     - 0.771 / 0.782
     - 0.761 / 0.769
     - 0.752 / 0.752
   * - cutoff from the OTA blocks alone (MHz)
     - 51.21
     - 50.99
     - 51.12

Q here is the quadratic's, with every loss and lead counted, and not a fit to the whole circuit's
AC response.

The model's IM3 is 4.7 dB low at ss and 2.9 dB low at tt, and 2.1 dB high at ff. It keeps only the
cubic of each OTA's DC transfer at fixed common modes, while the im3 bench runs the whole circuit
in transient with every order and the common-mode loops free, so the model is no stand-in for
that bench.

The planted fault c2_half_model (C2's MIMs at half area, make layout) was run by hand on a scratch
copy of b0615cd with signoff sim at tt. The trimmed code fell to 56, where the model read
49.87 MHz against 49.99 MHz, and at code 128 the model read 63.20 MHz against 63.87 MHz on the
transistors, outside model_centre's 45 to 55 MHz.

Records
-------

These run outside CI as make targets in the MODEL RECORDS section of the Makefile, with the block
parameters from ``signoff sim``. Results go to build/model_records.

The records below were made before the capacitance budget was redone (C1 without a MIM, C2 a PMOS
capacitor, the common-mode damping quads, the P triode halves at 4.5 um and 60 fixed DAC units)
and before the level loop's two-stage amplifier and frequency tracking, and make model-records has
not been run again since. The model bench itself runs in CI, and the
README gives its figures from that run.

IM3 against output level
^^^^^^^^^^^^^^^^^^^^^^^^

``make model-im3``, on 9ae8165. The model's IM3 rises 2 dB for each dB of tone, since it keeps
only the cubic.

.. list-table::
   :header-rows: 1

   * - tone (mV peak differential)
     - 50
     - 100
     - 150
     - 200
     - 300
     - level at -40 dBc (mV)
   * - ss
     - -57.04
     - -45.00
     - -37.95
     - -32.96
     - -25.91
     - 133
   * - tt
     - -60.97
     - -48.93
     - -41.89
     - -36.89
     - -29.85
     - 167
   * - ff
     - -60.83
     - -48.78
     - -41.74
     - -36.74
     - -29.70
     - 166

Count against cutoff
^^^^^^^^^^^^^^^^^^^^

``make model-count``, on 9ae8165, at the locked corners and at the crossings of
signoff/crossings.toml. The count is the model's fosc over the 2 us gate, rounded down, and the
predicted cutoff is that count times fc/fosc at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - fc, model (MHz)
     - fc, transistors (MHz)
     - fosc/fc
     - count
     - predicted (MHz)
     - error (%)
   * - ss
     - 65
     - 50.03
     - 50.02
     - 0.7705
     - 77
     - 50.61
     - 1.15
   * - tt
     - 110
     - 49.82
     - 49.95
     - 0.7608
     - 75
     - 49.29
     - -1.07
   * - ff
     - 149
     - 49.96
     - 50.07
     - 0.7516
     - 75
     - 49.29
     - -1.34
   * - ss_low
     - 44
     - 50.03
     - 50.04
     - 0.7685
     - 76
     - 49.95
     - -0.16
   * - ff_high
     - 174
     - 49.90
     - 49.99
     - 0.7543
     - 75
     - 49.29
     - -1.21
   * - ff_high_lv
     - 210
     - 49.93
     - 50.00
     - 0.7502
     - 74
     - 48.63
     - -2.59

fosc/fc spreads by 2.7% over these six corners in the model. The model's cutoff error at the
crossings is 0.03%, 0.18% and 0.14%. The model sees the test mode at small signal, with G1 set to hold
the poles on the axis, so this record shows the spread that the node values and leads give alone,
without the oscillation's amplitude.

Trim curve with mismatch at ss
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make model-trim``, on 9ae8165 for the nominal run and 000da51 for the samples (b90db05 only moves
a check in the cubic fit, which changes no figure). The model bench runs at nine codes with no trim search, and gives the model's and the
transistors' cutoff at each, at ss nominal and on three mismatch samples (seed 11), one sample at a
time. Cutoffs in MHz, model / transistors.

.. list-table::
   :header-rows: 1

   * - code
     - nominal
     - sample 1
     - sample 2
     - sample 3
     - largest error (%)
   * - 0
     - 32.81 / 32.28
     - 31.76 / 31.29
     - 32.92 / 32.43
     - 33.57 / 33.07
     - 1.63
   * - 32
     - 42.65 / 42.46
     - 41.76 / 41.60
     - 42.80 / 42.62
     - 43.33 / 43.16
     - 0.45
   * - 64
     - 49.84 / 49.85
     - 48.98 / 48.99
     - 50.06 / 50.06
     - 50.52 / 50.53
     - 0.02
   * - 96
     - 55.58 / 55.71
     - 54.80 / 54.89
     - 55.83 / 55.93
     - 56.23 / 56.35
     - 0.24
   * - 128
     - 60.35 / 60.57
     - 59.59 / 59.72
     - 60.56 / 60.70
     - 60.96 / 61.13
     - 0.36
   * - 160
     - 71.19 / 71.43
     - 70.51 / 70.63
     - 71.50 / 71.68
     - 71.78 / 71.99
     - 0.33
   * - 192
     - 78.57 / 78.77
     - 77.91 / 77.95
     - 79.03 / 79.14
     - 79.17 / 79.32
     - 0.26
   * - 224
     - 83.16 / 83.28
     - 82.57 / 82.50
     - 83.73 / 83.76
     - 83.76 / 83.83
     - 0.15
   * - 255
     - 85.35 / 85.45
     - 84.83 / 84.70
     - 85.99 / 85.83
     - 85.96 / 86.00
     - 0.18

The model follows the mismatch, because its node values and loop transadmittances come from the
same draw of the core as the transistors' AC run. Its error grows away from 50 MHz, to 1.6% at
code 0, where the node values read at 50 MHz stand in for those near 32 MHz. Three samples show
the tracking only, and say nothing about the spread of the trimmed cutoff.

Not run
-------

- The trim curve at every code and on more than three samples, and at tt and ff.
- IM3 against level beyond the cubic: the model has no fifth-order term, so its record says
  nothing about compression.
- The count record with the model's own amplitude: the model places fosc at small signal.
- signoff run, so neither the model bench in CI nor the c2_half_model entry through signoff's own
  fault run. The fault was checked by hand as above.
