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
* The co-simulated logic solves the operating point in low mode and the mode pin starts low, so the run starts
* settled in low mode. Its first window holds the ring-up of the matches and the 40 cycles that read the low-mode
* gain. Then the pin changes to high mode and back. Each window after a change holds twice the slowest settling
* in that direction over the corners with the stages extracted, and the 40 cycles that read the final value. A
* window that has not settled fails the read window's own check that its two halves agree.
.param t_high=40n t_window_high=105n t_window_low=95n
.param t_low={t_high + t_window_high}
.param t_stop={t_low + t_window_low}

* LOGIC PINS
vtest test_s 0 0
rtest test_s test 100
vmode mode_s 0 pwl(0 0 {t_high} 0 {t_high + 0.5n} {vlogic} {t_low} {vlogic} {t_low + 0.5n} 0)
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
* Gear integration, the configuration's method, damps the 1.95 GHz path, and at 6.4 ps it still read the low-mode
* gain 0.06 dB low at slow hot. The deck integrates trapezoidally at 12.8 ps, which moved no figure by more than
* 0.04 dB or 0.3% when the step was halved, at slow hot and fast cold, and read every figure within 0.04 dB of Gear
* at 3.2 ps for about 60% of its CPU time (design notes). tstep is the deck's only step, so a run at half of it
* needs no edit.
.param tstep=12.8p
.option method=trap
.tran {tstep} {t_stop} 0 {tstep}
.save v(src) v(rfout) v(mode)

* OPERATING POINT
* KLU missed the operating point of p1db_low at tt, which ngspice's default solver finds. So the first pass solves
* the point with the default solver, and scripts/op_nodesets writes a deck that includes this one with the point as
* nodesets and KLU on. Sourced, that deck runs the transient and the control blocks below, and the first pass quits.
* KLU cannot add the diagonal element that a nodeset needs on a node that has none, as between two of the kit's
* resistors, so every node has 1 Tohm to ground, which draws at most 2 pA. Both passes have it, so KLU starts from
* the very point that it solves.
.option rshunt=1e12
.control
if $?ld_klu_pass
else
  set ld_klu_pass
  save all
  op
  set filetype=ascii
  write op.raw
  shell python3 $ROOT/scripts/op_nodesets op.raw klu.sp
  source klu.sp
  quit
end
.endc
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
