* SUPPLIES AND BIAS
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vlogic})
iiref 0 iref pwl(0 0 100n 50u)

* STATIC LOGIC
* The mode pin holds through the run and test is low, so the sequencer passes the mode straight through. The
* buffers' inputs carry that level, and the core sits at xdut.xcore as in the benches with the logic.
.subckt ld_static_logic rfin rfout vcc vddl gnd iref atest mode_d
xcore rfin rfout vcc vddl gnd iref atest mode_d mode_d gnd gnd gnd gnd low_ok high_ok ld_core
.ends ld_static_logic
vmode mode_d 0 pwl(0 0 100n {mode_level*vlogic})
catest atest 0 10p

* STEPPED TONE
* The first level holds through start-up; each later level adds 1 dB for one step.
.param t_first=400n t_step=60n
.param t_stop={t_first + (levels - 1)*t_step}
bsrc src 0 v = {sqrt(8*50*1e-3)} * pow(10, (pin_first + (time >= t_first ? floor((time - t_first)/t_step) + 1 : 0))/20)
+ * sin(2*3.14159265358979*1.95e9*time)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref atest mode_d ld_static_logic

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
