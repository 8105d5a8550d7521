ledge-drive mode step with a -25 dBm tone
.include $ROOT/spice/ledge_drive.spice
.param tone_dbm=-25
.param tone={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.param period={1/26e6}

* SUPPLIES AND BIAS
* Supplies ramp with test held low.
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vlogic})
iiref 0 iref pwl(0 0 100n 50u)

* LOGIC PINS
vtest test_s 0 0
rtest test_s test 100
vmode mode_s 0 pwl(0 0 100n 0 100.5n {vlogic} 500n {vlogic} 500.5n 0 850n 0 850.5n {vlogic})
rmode mode_s mode 100
vclk clk_s 0 pulse(0 {vlogic} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 100
cpass pass 0 1p
cdone done 0 1p
catest atest 0 10p

* RF
vsrc src 0 sin(0 {tone} 1.95g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref mode test clk pass done atest ledge_drive

.save v(src) v(rfout) v(mode)
.control
set stress_from = 400n
tran 12.8p 1200n 0 12.8p
let src = v(src)
let out = v(rfout)
let mode = v(mode)
set wr_singlescale
set wr_vecnames
wrdata modestep.dat src out mode
.endc
.include $ROOT/benches/include/stress.spi
.end
