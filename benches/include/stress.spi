* DEVICE STRESS
* Vce of every npn13G2 kind in the IP and Vds of both cascodes, over the whole run. The array units of a stage
* are alike, so unit 0 stands for its array, and so for the reference and replica units. Bus bits are read by quoted names.
.save v(vcc) v(vddl)
.save v(xdut.xcore.s1_out) v(xdut.xcore.xstage1.x) v(xdut.xcore.xstage1.e[0]) v(xdut.xcore.rep1)
.save v(xdut.xcore.xstage1.erep[0]) v(xdut.xcore.xstage1.vb) v(xdut.xcore.iref1) v(xdut.xcore.xstage1.m)
.save v(xdut.xcore.xstage1.eref[0]) v(xdut.xcore.xstage1.fc)
.save v(xdut.xcore.s2_out) v(xdut.xcore.xstage2.x) v(xdut.xcore.xstage2.e[0]) v(xdut.xcore.rep2)
.save v(xdut.xcore.xstage2.erep[0]) v(xdut.xcore.xstage2.vb) v(xdut.xcore.iref2) v(xdut.xcore.xstage2.m)
.save v(xdut.xcore.xstage2.eref[0]) v(xdut.xcore.xstage2.fc)
.save v(xdut.xcore.xdetector.nref) v(xdut.xcore.vdet)
.control
let vce_stage1 = v(xdut.xcore.xstage1.x) - v("xdut.xcore.xstage1.e[0]")
let vce_replica1 = v(xdut.xcore.rep1) - v("xdut.xcore.xstage1.erep[0]")
let vce_follower1 = v(xdut.xcore.xstage1.fc) - v(xdut.xcore.xstage1.vb)
let vce_diode1_upper = v(xdut.xcore.iref1) - v(xdut.xcore.xstage1.m)
let vce_diode1_lower = v(xdut.xcore.xstage1.m) - v("xdut.xcore.xstage1.eref[0]")
let vds_cascode1 = v(xdut.xcore.s1_out) - v(xdut.xcore.xstage1.x)
let vce_stage2 = v(xdut.xcore.xstage2.x) - v("xdut.xcore.xstage2.e[0]")
let vce_replica2 = v(xdut.xcore.rep2) - v("xdut.xcore.xstage2.erep[0]")
let vce_follower2 = v(xdut.xcore.xstage2.fc) - v(xdut.xcore.xstage2.vb)
let vce_diode2_upper = v(xdut.xcore.iref2) - v(xdut.xcore.xstage2.m)
let vce_diode2_lower = v(xdut.xcore.xstage2.m) - v("xdut.xcore.xstage2.eref[0]")
let vds_cascode2 = v(xdut.xcore.s2_out) - v(xdut.xcore.xstage2.x)
let vce_detector_ref = v(xdut.xcore.xdetector.nref)
let vce_detector = v(vddl) - v(xdut.xcore.vdet)
set wr_singlescale
set wr_vecnames
wrdata stress.dat vce_stage1 vce_replica1 vce_follower1 vce_diode1_upper vce_diode1_lower vds_cascode1 vce_stage2 vce_replica2 vce_follower2 vce_diode2_upper vce_diode2_lower vds_cascode2 vce_detector_ref vce_detector
* Peaks from the time the deck sets in stress_from, after start-up.
let vce_run = 0
foreach name vce_stage1 vce_replica1 vce_follower1 vce_diode1_upper vce_diode1_lower vce_stage2 vce_replica2 vce_follower2 vce_diode2_upper vce_diode2_lower vce_detector_ref vce_detector
  meas tran peak max $name from=$stress_from
  if peak gt vce_run
    let vce_run = peak
  end
end
meas tran vds_run max vds_cascode1 from=$stress_from
meas tran vds_run2 max vds_cascode2 from=$stress_from
echo "vce_run_peak_v = $&vce_run"
echo "vds_run_peak_stage1_v = $&vds_run"
echo "vds_run_peak_stage2_v = $&vds_run2"
.endc
