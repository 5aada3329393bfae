tafbiquad model_ota: the three OTAs as blocks, biased by the DAC at the whole circuit's operating point
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=128
.param v1_cm=0.7
.param out_cm=0.7
.param vn1=0.18
.param vn3=0.18

Vdd vdd 0 {vdd}
XPins iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 vdd pins
* test_en low; icomp is clamped to ground in filter mode and ishunt carries leakage only
XBias iref trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 0 ibias1 ibias2 ibias3 0 0
+ vtune_n vtune_p vnref vdd 0 bias_dac

* COMMON MODES
* Each OTA sits at its own nodes' levels: OTA1 from V1 to Vout, steered by Vout's sense node vn3,
* OTA2 from V1 to V1 and OTA3 from Vout to V1, both steered by vn1.
Vc1 c1 0 {v1_cm}
Vcout cout 0 {out_cm}
Vs1 s1 0 {vn1}
Vs3 s3 0 {vn3}

* DRIVES
* vdK sets OTA K's differential input and voK its differential output. The 0 V sources read the
* current that each OTA delivers into its pins.
Vd1 d1 0 dc 0 ac 0
Vd2 d2 0 dc 0 ac 0
Vd3 d3 0 dc 0 ac 0
Vo1 do1 0 dc 0 ac 0
Vo2 do2 0 dc 0 ac 0
Vo3 do3 0 dc 0 ac 0

* OTA1, V1 TO VOUT
Ei1p e1p c1 d1 0 0.5
Ei1n e1n c1 d1 0 -0.5
Vmi1p i1p e1p 0
Vmi1n i1n e1n 0
Eo1p f1p cout do1 0 0.5
Eo1n f1n cout do1 0 -0.5
Vmo1p o1p f1p 0
Vmo1n o1n f1n 0
X1 i1p i1n o1p o1n vn1x s3 vnref ibias1 vtune_n vtune_p vdd 0 0 ota

* OTA2, V1 TO V1
Ei2p e2p c1 d2 0 0.5
Ei2n e2n c1 d2 0 -0.5
Vmi2p i2p e2p 0
Vmi2n i2n e2n 0
Eo2p f2p c1 do2 0 0.5
Eo2n f2n c1 do2 0 -0.5
Vmo2p o2p f2p 0
Vmo2n o2n f2n 0
X2 i2p i2n o2p o2n vn2x s1 vnref ibias2 vtune_n vtune_p vdd 0 0 ota

* OTA3, VOUT TO V1
Ei3p e3p cout d3 0 0.5
Ei3n e3n cout d3 0 -0.5
Vmi3p i3p e3p 0
Vmi3n i3n e3n 0
Eo3p f3p c1 do3 0 0.5
Eo3n f3n c1 do3 0 -0.5
Vmo3p o3p f3p 0
Vmo3n o3n f3n 0
X3 i3p i3n o3p o3n vn3x s1 vnref ibias3 vtune_n vtune_p vdd 0 0 ota

* OUTPUT NOISE
* Differential output current, i(p) - i(n), as a voltage. A floating source i across the outputs
* reads 2i here.
Bn1 n1 0 v = i(vmo1p) - i(vmo1n)
Bn2 n2 0 v = i(vmo2p) - i(vmo2n)
Bn3 n3 0 v = i(vmo3p) - i(vmo3n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FORWARD AND REVERSE
* A unit differential volt is half a volt a side, so i(p) - i(n) is the per-side admittance.
alter vd1 acmag = 1
alter vd2 acmag = 1
alter vd3 acmag = 1
ac dec 20 1meg 200meg
let yf1 = i(vmo1p) - i(vmo1n)
let yf2 = i(vmo2p) - i(vmo2n)
let yf3 = i(vmo3p) - i(vmo3n)
wrdata model_forward.txt yf1 yf2 yf3
alter vd1 acmag = 0
alter vd2 acmag = 0
alter vd3 acmag = 0
alter vo1 acmag = 1
alter vo2 acmag = 1
alter vo3 acmag = 1
ac dec 20 1meg 200meg
let yr1 = i(vmi1p) - i(vmi1n)
let yr2 = i(vmi2p) - i(vmi2n)
let yr3 = i(vmi3p) - i(vmi3n)
let yo1 = i(vmo1n) - i(vmo1p)
let yo2 = i(vmo2n) - i(vmo2p)
let yo3 = i(vmo3n) - i(vmo3p)
wrdata model_reverse.txt yr1 yr2 yr3 yo1 yo2 yo3
alter vo1 acmag = 0
alter vo2 acmag = 0
alter vo3 acmag = 0

* NOISE AT 10 MHZ
noise v(n1) vd1 lin 1 10meg 10meg
let noise1 = onoise_spectrum/2
echo "noise1 = $&noise1"
echo "noise1_hz = $&frequency"
noise v(n2) vd2 lin 1 10meg 10meg
let noise2 = onoise_spectrum/2
echo "noise2 = $&noise2"
echo "noise2_hz = $&frequency"
noise v(n3) vd3 lin 1 10meg 10meg
let noise3 = onoise_spectrum/2
echo "noise3 = $&noise3"
echo "noise3_hz = $&frequency"

* DC TRANSFER
* Differential input from -0.4 to 0.4 V, 0.2 V a side
dc vd1 -0.4 0.4 0.01
let i1 = (i(vmo1p) - i(vmo1n))/2
wrdata model_dc1.txt i1
dc vd2 -0.4 0.4 0.01
let i2 = (i(vmo2p) - i(vmo2n))/2
wrdata model_dc2.txt i2
dc vd3 -0.4 0.4 0.01
let i3 = (i(vmo3p) - i(vmo3n))/2
wrdata model_dc3.txt i3
.endc
.end
