ledge-drive detector transfer, tone steps from 0 to 10 dBm output
.include $ROOT/spice/ledge_drive.spice

* SUPPLIES AND BIAS
* The run starts from the operating point at full supply. The power bench covers the ramp and start-up.
vvcc vcc 0 {vdd}
vvddl vddl 0 {vlogic}
iiref 0 iref 50u

* STATIC LOGIC
* The sequencer's done state in high mode: the test mux reads vdet onto atest and the tester's 10 pF.
vmode mode_d 0 {vlogic}
vref ref_d 0 0
vsel0 sel0_d 0 0
vsel1 sel1_d 0 {vlogic}
ven en_d 0 {vlogic}
catest atest 0 10p

* STEPPED TONE
* The first level holds from the operating point; each later level adds 1 dB for one step. The levels run from
* -28 to -13 dBm in, which puts the lowest under 0 dBm out and the highest over 9 dBm out at every corner. atest
* follows vdet behind the tester's 10 pF with about 8 ns, so a step is 25 ns and atest is read over its last 5
* cycles, about 1 mV short of its final value. The nominal curve comes from this bench at tt, so the lag cancels
* in error_db.
.param pin_first=-28 levels=16 t_first=30n t_step=25n
.param t_stop={t_first + (levels - 1)*t_step}
bsrc src 0 v = {sqrt(8*50*1e-3)} * pow(10, (pin_first + (time >= t_first ? floor((time - t_first)/t_step) + 1 : 0))/20)
+ * sin(2*3.14159265358979*1.95e9*time)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref atest mode_d mode_d ref_d sel0_d sel1_d en_d low_ok high_ok ld_core

* SOLVER
* Gear integration, the configuration's method, damps the 1.95 GHz path at this step and so lowers the gain. The
* logic is static here, so the deck integrates trapezoidally, which is converged at this step (make convergence).
* tstep is the deck's only step, so a run at half of it needs no edit.
.param tstep=12.8p
.option method=trap
.tran {tstep} {t_stop} 0 {tstep}
.save v(src) v(rfout) v(atest)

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
run
let src = v(src)
let out = v(rfout)
let atest = v(atest)
set wr_singlescale
set wr_vecnames
wrdata detector.dat src out atest
.endc
.end
