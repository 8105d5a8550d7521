* The fastest clock of the pins table leaves each step the least time to settle.
.param period={1/30e6}
.param t_test=300n t_stop=3.3u

* SUPPLIES AND BIAS
* Supplies ramp with test held low; test rises well after two clocks.
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vlogic})
iiref 0 iref pwl(0 0 100n {iref_on*50u})

* LOGIC PINS
vtest test_s 0 pwl(0 0 {t_test} 0 {t_test+0.5n} {vlogic})
rtest test_s test 100
vmode mode_s 0 pwl(0 0 100n 0 100.5n {vlogic})
rmode mode_s mode 100
vclk clk_s 0 pulse(0 {clk_on*vlogic} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 100
cpass pass 0 1p
cdone done 0 1p
catest atest 0 10p

* NO RF
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref mode test clk pass done atest ledge_drive

* SOLVER
* KLU takes half the time of Sparse here, with the same figures to the last printed digit.
.option klu
.tran 0.5n {t_stop} 0 2n
.save v(vddl) v(pass) v(done) v(atest)
.control
run
meas tran vddl_end find v(vddl) at=3.25u
meas tran pass_end find v(pass) at=3.25u
meas tran done_end find v(done) at=3.25u
let done_bit = done_end gt 0.5*vddl_end
let pass_bit = done_bit * (pass_end gt 0.5*vddl_end)
echo "pass = $&pass_bit"
echo "done = $&done_bit"
.endc
