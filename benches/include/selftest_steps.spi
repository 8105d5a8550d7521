* PER-STEP READINGS
* The buffered logic nets mark the steps; the sense nodes and the window's ladder give the margins.
.save v(xdut.xcore.mode_eff) v(xdut.xcore.mode_sense) v(xdut.xcore.check_ref)
.save v(xdut.xcore.sel0) v(xdut.xcore.sel1) v(xdut.xcore.en)
.save v(xdut.xcore.sense1) v(xdut.xcore.sense2)
* The window's taps are bits of its ladder bus, which ngspice reads only by a quoted name.
.save v(xdut.xcore.xwindow.lad[40]) v(xdut.xcore.xwindow.lad[60]) v(xdut.xcore.ith)
.control
let vddl = v(vddl)
let atest = v(atest)
let mode_eff = v(xdut.xcore.mode_eff)
let mode_sense = v(xdut.xcore.mode_sense)
let check_ref = v(xdut.xcore.check_ref)
let sel0 = v(xdut.xcore.sel0)
let sel1 = v(xdut.xcore.sel1)
let en = v(xdut.xcore.en)
let sense1 = v(xdut.xcore.sense1)
let sense2 = v(xdut.xcore.sense2)
let tap_08 = v("xdut.xcore.xwindow.lad[40]")
let tap_12 = v("xdut.xcore.xwindow.lad[60]")
let ladder_bottom = v(xdut.xcore.ith)
set wr_singlescale
set wr_vecnames
wrdata selftest.dat vddl atest mode_eff mode_sense check_ref sel0 sel1 en sense1 sense2 tap_08 tap_12 ladder_bottom
.endc
