ledge-drive mode step with a -25 dBm tone
.include $ROOT/spice/ledge_drive.spice
.param tone_dbm=-25
.param tone={sqrt(8*50*1e-3*pow(10, tone_dbm/10))}
.param period={1/26e6}

* SUPPLIES AND BIAS
* The run starts from the operating point at full supply with test low. The power and self-test benches cover the
* ramp and start-up.
vvcc vcc 0 {vdd}
vvddl vddl 0 {vlogic}
iiref 0 iref 50u

* MODE WINDOWS
* Settling takes 11 to 43 ns over the corners with the stages extracted, against the 200 ns allowed, so each
* window after a mode change holds 90 ns, twice the slowest, and the 40 cycles that read the final value. A window
* that has not settled fails the read window's own check that its two halves agree. The co-simulated logic posts
* its outputs only after the operating point, which it solves in low mode, so the run opens with a change to high
* mode. 100 ns later the gain reads within 0.005 dB of its value at the end of the run at tt and slow cold, so the
* first window is that long.
.param t_low=100n t_window=110n
.param t_high={t_low + t_window}
.param t_stop={t_high + t_window}

* LOGIC PINS
vtest test_s 0 0
rtest test_s test 100
vmode mode_s 0 pwl(0 {vlogic} {t_low} {vlogic} {t_low + 0.5n} 0 {t_high} 0 {t_high + 0.5n} {vlogic})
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

* SOLVER
* KLU factors this circuit several times faster than Sparse, which can keep a poor pivot order from the
* operating point. Both give the same time points, and figures within 1e-4 dB.
.option klu
.tran 12.8p {t_stop} 0 12.8p
.save v(src) v(rfout) v(mode)
.control
set stress_from = 0
run
let src = v(src)
let out = v(rfout)
let mode = v(mode)
set wr_singlescale
set wr_vecnames
wrdata modestep.dat src out mode
.endc
.include $ROOT/benches/include/stress.spi
.end
