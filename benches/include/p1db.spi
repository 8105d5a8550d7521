* SUPPLIES AND BIAS
* The run starts from the operating point at full supply. The power bench covers the ramp and start-up, and here
* only the compression of a settled bias is wanted.
vvcc vcc 0 {vdd}
vvddl vddl 0 {vlogic}
iiref 0 iref 50u

* STATIC LOGIC
* The mode pin holds through the run and test is low, so the sequencer passes the mode straight through. The
* buffers' inputs carry that level, and the core sits at xdut.xcore as in the benches with the logic.
.subckt ld_static_logic rfin rfout vcc vddl gnd iref atest mode_d
xcore rfin rfout vcc vddl gnd iref atest mode_d mode_d gnd gnd gnd gnd low_ok high_ok ld_core
.ends ld_static_logic
vmode mode_d 0 {mode_level*vlogic}
catest atest 0 10p

* STEPPED TONE
* Two reference levels at pin_first, then 1 dB steps from dense_first through compression. Up to 1 dB of
* compression the output settles within 0.02 dB in 10 ns of a step, so a step is 20 ns and its last 20 cycles
* are read.
.param t_first=30n t_step=20n
* No spaces in t_stop: signoff's check that a deck uses a parameter given with --at stops reading at a space.
.param t_stop={t_first+(levels-1)*t_step}
bsrc src 0 v = {sqrt(8*50*1e-3)}
+ * pow(10, (time < t_first ? pin_first : time < t_first + t_step ? pin_first + 1
+ : dense_first + floor((time - t_first)/t_step) - 1)/20)
+ * sin(2*3.14159265358979*1.95e9*time)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref atest mode_d ld_static_logic

* SOLVER
* Gear integration, the configuration's method, damps the 1.95 GHz path and so lowers the gain and moves
* compression, so these decks integrate trapezoidally. Each deck sets tstep, its only step, so that a run at half of
* it needs no edit (make convergence).
.option method=trap
.tran {tstep} {t_stop} 0 {tstep}
.save v(src) v(rfout)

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
set wr_singlescale
set wr_vecnames
wrdata p1db.dat src out
.endc
.include $ROOT/benches/include/stress.spi
