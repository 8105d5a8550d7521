ledge-drive power-up in both supply orders, then the self-test
.include $ROOT/spice/ledge_drive.spice
.param period={1/30e6}

* SUPPLIES AND BIAS
* vcc rises first and vddl follows 350 ns later. Both fall together at 650 ns, then vddl rises first and vcc
* 200 ns later. The mode pin is high throughout, so the part must sit in low mode until vddl arrives. The
* self-test then runs on the fastest clock of the pins table.
vvcc vcc 0 pwl(0 0 100n {vdd} 650n {vdd} 750n 0 1050n 0 1150n {vdd})
vvddl vddl 0 pwl(0 0 450n 0 550n {vlogic} 650n {vlogic} 750n 0 850n 0 950n {vlogic})
iiref 0 iref pwl(0 0 100n 50u)

* LOGIC PINS
vtest test_s 0 pwl(0 0 1500n 0 1500.5n {vlogic})
rtest test_s test 100
vmode mode_s 0 dc {vlogic}
rmode mode_s mode 100
vclk clk_s 0 pulse(0 {vlogic} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 100
cpass pass 0 1p
cdone done 0 1p
catest atest 0 10p

* NO RF
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref mode test clk pass done atest ledge_drive

* SOLVER
* The figures here are bias levels, peak voltages and logic states, so the run takes a relative tolerance of
* 1e-3. It is set by the option command ahead of tran, since a .option line after signoff's own did not change
* the run. KLU halves the time again with the same figures.
.option klu
.save v(pass) v(done) l.xdut.xcore.xmatch_inter.xl1.l1#branch l.xdut.xcore.xmatch_out.xl1.l1#branch
.control
set stress_from = 0
option reltol=1e-3
tran 0.5n 4.5u 0 2n
.endc
.include $ROOT/benches/include/stress.spi
.control

* STAGE CURRENTS
* With vcc alone the mode comes from the level shifter's own low-mode state, after vddl from the mode pin.
let i_stage1 = l.xdut.xcore.xmatch_inter.xl1.l1#branch
let i_stage2 = l.xdut.xcore.xmatch_out.xl1.l1#branch
meas tran i1_vcc_only avg i_stage1 from=350n to=450n
meas tran i2_vcc_only avg i_stage2 from=350n to=450n
meas tran i1_both avg i_stage1 from=1400n to=1500n
meas tran i2_both avg i_stage2 from=1400n to=1500n
let i1_vcc_only_ma = 1e3*i1_vcc_only
let i2_vcc_only_ma = 1e3*i2_vcc_only
let i1_both_ma = 1e3*i1_both
let i2_both_ma = 1e3*i2_both
echo "i_stage1_vcc_only_ma = $&i1_vcc_only_ma"
echo "i_stage2_vcc_only_ma = $&i2_vcc_only_ma"
echo "i_stage1_high_ma = $&i1_both_ma"
echo "i_stage2_high_ma = $&i2_both_ma"

* PEAK STRESS FROM TIME ZERO
foreach name vce_stage1 vce_replica1 vce_follower1 vce_diode1_upper vce_diode1_lower vce_stage2 vce_replica2 vce_follower2 vce_diode2_upper vce_diode2_lower vce_detector_ref vce_detector vds_cascode1 vds_cascode2
  meas tran peak max $name
  echo "peak_$name = $&peak"
end
echo "vce_peak_v = $&vce_run"

* SELF-TEST RESULT
meas tran vddl_end find v(vddl) at=4.45u
meas tran pass_end find v(pass) at=4.45u
meas tran done_end find v(done) at=4.45u
let done_bit = done_end gt 0.5*vddl_end
let pass_bit = done_bit * (pass_end gt 0.5*vddl_end)
echo "pass = $&pass_bit"
echo "done = $&done_bit"
.endc
.end
