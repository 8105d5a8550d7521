* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vlogic})
iiref 0 iref pwl(0 0 100n 50u)

* LOGIC PINS
.param period={1/26e6}
vtest test_s 0 0
rtest test_s test 100
vmode mode_s 0 pwl(0 0 100n 0 100.5n {mode_level*vlogic})
rmode mode_s mode 100
vclk clk_s 0 pulse(0 {vlogic} 10n 0.5n 0.5n {period/2-0.5n} {period})
rclk clk_s clk 100
cpass pass 0 1p
cdone done 0 1p
catest atest 0 10p

* STEPPED TONE
* The first level holds through start-up; each later level adds 1 dB for one step.
.param t_first=400n t_step=60n
.param t_stop={t_first + (levels - 1)*t_step}
bsrc src 0 v = {sqrt(8*50*1e-3)} * pow(10, (pin_first + (time >= t_first ? floor((time - t_first)/t_step) + 1 : 0))/20)
+ * sin(2*3.14159265358979*1.95e9*time)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref mode test clk pass done atest ledge_drive

.tran 12.8p {t_stop} 0 12.8p
.save v(src) v(rfout)
.control
set stress_from = 400n
run
let src = v(src)
let out = v(rfout)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat src out
.endc
.include $ROOT/benches/include/stress.spi
