tafbiquad caps: capacitance at V1 and Vout in filter and test mode
.include cells/tafbiquad.spice
.include benches/board.spice
.param code=64

Vdd vdd 0 {vdd}
Vfilter tenf 0 0
Vtest tent 0 {vdd}
XFilter v1pf v1nf vopf vonf tenf oscf vdd board
XTest v1pt v1nt vopt vont tent osct vdd board

* PROBES
* One pair at a time gets an AC magnitude. Differential runs push +1 into p and -1 into n.
Iv1pf 0 v1pf dc 0 ac 0
Iv1nf 0 v1nf dc 0 ac 0
Ivopf 0 vopf dc 0 ac 0
Ivonf 0 vonf dc 0 ac 0
Iv1pt 0 v1pt dc 0 ac 0
Iv1nt 0 v1nt dc 0 ac 0
Ivopt 0 vopt dc 0 ac 0
Ivont 0 vont dc 0 ac 0

.control
set num_threads=1
let w = 2*pi*50e6

* DIFFERENTIAL, V1 DRIVEN
alter iv1pf acmag = 1
alter iv1nf acmag = -1
alter iv1pt acmag = 1
alter iv1nt acmag = -1
ac lin 1 50meg 50meg
let z11f = v(v1pf) - v(v1nf)
let z21f = v(vopf) - v(vonf)
let z11t = v(v1pt) - v(v1nt)
let z21t = v(vopt) - v(vont)

* DIFFERENTIAL, VOUT DRIVEN
alter iv1pf acmag = 0
alter iv1nf acmag = 0
alter iv1pt acmag = 0
alter iv1nt acmag = 0
alter ivopf acmag = 1
alter ivonf acmag = -1
alter ivopt acmag = 1
alter ivont acmag = -1
ac lin 1 50meg 50meg
let z12f = v(v1pf) - v(v1nf)
let z22f = v(vopf) - v(vonf)
let z12t = v(v1pt) - v(v1nt)
let z22t = v(vopt) - v(vont)

* COMMON MODE, VOUT DRIVEN
alter ivonf acmag = 1
alter ivont acmag = 1
ac lin 1 50meg 50meg
let zc12f = (v(v1pf) + v(v1nf))/2
let zc22f = (v(vopf) + v(vonf))/2
let zc12t = (v(v1pt) + v(v1nt))/2
let zc22t = (v(vopt) + v(vont))/2

* COMMON MODE, V1 DRIVEN
alter ivopf acmag = 0
alter ivonf acmag = 0
alter ivopt acmag = 0
alter ivont acmag = 0
alter iv1pf acmag = 1
alter iv1nf acmag = 1
alter iv1pt acmag = 1
alter iv1nt acmag = 1
ac lin 1 50meg 50meg
let zc11f = (v(v1pf) + v(v1nf))/2
let zc21f = (v(vopf) + v(vonf))/2
let zc11t = (v(v1pt) + v(v1nt))/2
let zc21t = (v(vopt) + v(vont))/2

* PER-SIDE CAPACITANCE
* The two-port is inverted, so each node is read with the other one held at AC ground. A
* differential volt puts half a volt on each side, hence the factor 2.
let dm_det_f = ac1.z11f*ac2.z22f - ac2.z12f*ac1.z21f
let dm_det_t = ac1.z11t*ac2.z22t - ac2.z12t*ac1.z21t
let c1_dm_filter = 2e15*imag(ac2.z22f/dm_det_f)/w
let c1_dm_test = 2e15*imag(ac2.z22t/dm_det_t)/w
let c2_dm_filter = 2e15*imag(ac1.z11f/dm_det_f)/w
let c2_dm_test = 2e15*imag(ac1.z11t/dm_det_t)/w
let cm_det_f = zc11f*ac3.zc22f - ac3.zc12f*zc21f
let cm_det_t = zc11t*ac3.zc22t - ac3.zc12t*zc21t
let c1_cm_filter = 1e15*imag(ac3.zc22f/cm_det_f)/w
let c1_cm_test = 1e15*imag(ac3.zc22t/cm_det_t)/w
let c2_cm_filter = 1e15*imag(zc11f/cm_det_f)/w
let c2_cm_test = 1e15*imag(zc11t/cm_det_t)/w
let g1_dm_filter = 2e6*real(ac2.z22f/dm_det_f)
let g1_dm_test = 2e6*real(ac2.z22t/dm_det_t)
let g2_dm_filter = 2e6*real(ac1.z11f/dm_det_f)
let g2_dm_test = 2e6*real(ac1.z11t/dm_det_t)
let c1_dm_change = 100*(c1_dm_test/c1_dm_filter - 1)
let c2_dm_change = 100*(c2_dm_test/c2_dm_filter - 1)
let c1_cm_change = 100*(c1_cm_test/c1_cm_filter - 1)
let c2_cm_change = 100*(c2_cm_test/c2_cm_filter - 1)

* LOOP TRANSADMITTANCES
* Gm1 = -Y21 and Gm3 = Y12 per side, each OTA's forward path with the other's reverse and the
* wiring between V1 and Vout
let gm1_filter = 2*ac1.z21f/dm_det_f
let gm3_filter = -2*ac2.z12f/dm_det_f
let gm1_test = 2*ac1.z21t/dm_det_t
let gm3_test = -2*ac2.z12t/dm_det_t
let gm1_filter_re = 1e6*real(gm1_filter)
let gm1_filter_im = 1e6*imag(gm1_filter)
let gm3_filter_re = 1e6*real(gm3_filter)
let gm3_filter_im = 1e6*imag(gm3_filter)
let gm1_test_re = 1e6*real(gm1_test)
let gm1_test_im = 1e6*imag(gm1_test)
let gm3_test_re = 1e6*real(gm3_test)
let gm3_test_im = 1e6*imag(gm3_test)

echo "c1_dm_filter_ff = $&c1_dm_filter"
echo "c1_dm_test_ff = $&c1_dm_test"
echo "c1_dm_change_pct = $&c1_dm_change"
echo "c2_dm_filter_ff = $&c2_dm_filter"
echo "c2_dm_test_ff = $&c2_dm_test"
echo "c2_dm_change_pct = $&c2_dm_change"
echo "c1_cm_filter_ff = $&c1_cm_filter"
echo "c1_cm_test_ff = $&c1_cm_test"
echo "c1_cm_change_pct = $&c1_cm_change"
echo "c2_cm_filter_ff = $&c2_cm_filter"
echo "c2_cm_test_ff = $&c2_cm_test"
echo "c2_cm_change_pct = $&c2_cm_change"
echo "g1_dm_filter_us = $&g1_dm_filter"
echo "g1_dm_test_us = $&g1_dm_test"
echo "g2_dm_filter_us = $&g2_dm_filter"
echo "g2_dm_test_us = $&g2_dm_test"
echo "gm1_filter_re_us = $&gm1_filter_re"
echo "gm1_filter_im_us = $&gm1_filter_im"
echo "gm3_filter_re_us = $&gm3_filter_re"
echo "gm3_filter_im_us = $&gm3_filter_im"
echo "gm1_test_re_us = $&gm1_test_re"
echo "gm1_test_im_us = $&gm1_test_im"
echo "gm3_test_re_us = $&gm3_test_re"
echo "gm3_test_im_us = $&gm3_test_im"
.endc
.end
