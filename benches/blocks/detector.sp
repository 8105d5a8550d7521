Detector transfer at 1.95 GHz, 0 to 10 dBm delivered, read through the test mux into the tester load
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
vddl vddl 0 {vlogic}
idet idet 0 50u

* RF TONE
* Open-circuit amplitude 2 x sqrt(2 x 50 x P): RF off to 100 ns, then 0, 2, 4, 6, 8, 10 dBm
* for 200 ns each, then back to 0 dBm to time the fall.
bsrc src 0 v = pwl(time, 0,0, 100n,0, 102n,0.63246, 300n,0.63246, 302n,0.79621, 500n,0.79621,
+ 502n,1.00237, 700n,1.00237, 702n,1.26191, 900n,1.26191, 902n,1.58866, 1100n,1.58866,
+ 1102n,2.0, 1300n,2.0, 1302n,0.63246, 2u,0.63246) * sin(2*pi*1.95e9*time)
rsrc src rf 50
rload rf 0 50
* Bare copy of the source and load, for the detector's loading
rsrc2 src rf_ref 50
rload2 rf_ref 0 50

* LOGIC PINS: the mux reads in2
vlo lo_a 0 0
vhi hi_a 0 {vlogic}
xbs0 sel0 lo_a vddl 0 sg13g2_buf_2
xbs1 sel1 hi_a vddl 0 sg13g2_buf_2
xben en hi_a vddl 0 sg13g2_buf_2

* DUT AND LOAD
xdut rf vdet idet vddl 0 ld_detector
vs1 s1 0 0.9
vs2 s2 0 0.9
xmux s1 s2 vdet sel0 sel1 en atest vddl 0 ld_atest_mux
ctester atest 0 10p

.control
save v(rf) v(rf_ref) v(vdet) v(atest) v(idet)
tran 5p 1.6u 0 12.8p
meas tran vdet_off_v avg v(atest) from=80n to=100n
meas tran vdet_0dbm_v avg v(atest) from=280n to=300n
meas tran vdet_2dbm_v avg v(atest) from=480n to=500n
meas tran vdet_4dbm_v avg v(atest) from=680n to=700n
meas tran vdet_6dbm_v avg v(atest) from=880n to=900n
meas tran vdet_8dbm_v avg v(atest) from=1080n to=1100n
meas tran vdet_10dbm_v avg v(atest) from=1280n to=1300n
meas tran vdet_back_v avg v(atest) from=1580n to=1600n
meas tran ripple_10dbm_v pp v(vdet) from=1280n to=1300n
meas tran atest_ripple_10dbm_v pp v(atest) from=1280n to=1300n
meas tran idet_v avg v(idet) from=80n to=100n

* Loading: fundamental drop at the rf node against the bare copy
meas tran rms_det_0 rms v(rf) from=280n to=300n
meas tran rms_ref_0 rms v(rf_ref) from=280n to=300n
meas tran rms_det_10 rms v(rf) from=1280n to=1300n
meas tran rms_ref_10 rms v(rf_ref) from=1280n to=1300n
let loading_0dbm_db = 20 * log10(rms_ref_0 / rms_det_0)
let loading_10dbm_db = 20 * log10(rms_ref_10 / rms_det_10)

* Settling after the step from 10 dBm back to 0 dBm, to within 2 mV
let band = abs(v(atest) - vdet_back_v)
let t_fall = 1302n
meas tran t_fall when band=2m cross=last from=1302n
let settle_fall_ns = 1e9 * (t_fall - 1302n)
let t_rise = 102n
let band0 = abs(v(atest) - vdet_0dbm_v)
meas tran t_rise when band0=2m cross=last from=102n to=300n
let settle_rise_ns = 1e9 * (t_rise - 102n)

let steps = vector(6)
let steps[0] = vdet_2dbm_v - vdet_0dbm_v
let steps[1] = vdet_4dbm_v - vdet_2dbm_v
let steps[2] = vdet_6dbm_v - vdet_4dbm_v
let steps[3] = vdet_8dbm_v - vdet_6dbm_v
let steps[4] = vdet_10dbm_v - vdet_8dbm_v
let steps[5] = steps[4]
let slope_min_mv_db = 1000 * vecmin(steps) / 2
let slope_max_mv_db = 1000 * vecmax(steps) / 2

print vdet_off_v vdet_0dbm_v vdet_2dbm_v vdet_4dbm_v vdet_6dbm_v vdet_8dbm_v vdet_10dbm_v vdet_back_v
print slope_min_mv_db slope_max_mv_db ripple_10dbm_v atest_ripple_10dbm_v
print loading_0dbm_db loading_10dbm_db settle_rise_ns settle_fall_ns idet_v
.endc
.end
