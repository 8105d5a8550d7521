ld_dac alone: output currents and mode ratio, mode lines driven at vcc levels
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
* The 50 uA bench source has 100 Mohm of output resistance and its own supply, as in dac.sp.
vvcc vcc 0 {vdd}
vbench bench 0 {vdd}
iiref bench iref 50u
riref bench iref 100meg

* MODE LINES
* The level shifter's outputs, here ideal at the rails: low mode first.
vmode mode_hv 0 0
vmode_b mode_hv_b 0 {vdd}

* DAC
xdac iref iref1 iref2 ith idet mode_hv mode_hv_b vcc 0 ld_dac

* LOADS
* Mirror heads of the stages, the window ladder and the detector.
vload1 iref1 head 0
vload2 iref2 head 0
vhead head 0 1.6
vloadth ith 0 0.7
vloaddet idet 0 0.5

.control
op
let vtop = v(vcc)
set vtop = "$&vtop"
alter vmode dc = $vtop
alter vmode_b dc = 0
op
* Each op makes a plot of its own, so the low-mode currents are read from the first.
let ratio_iref1 = vload1#branch / op1.vload1#branch
let ratio_iref2 = vload2#branch / op1.vload2#branch
let i_iref1_high = vload1#branch
let i_iref2_high = vload2#branch
let i_iref1_high_ua = i_iref1_high * 1e6
let i_iref2_high_ua = i_iref2_high * 1e6
print i_iref1_high_ua i_iref2_high_ua ratio_iref1 ratio_iref2
.endc
.end
