ld_dac and ld_level_shift: output currents, mode ratio, settling, leg headroom
.option method=gear reltol=1e-4

* SUPPLIES
vvcc vcc_src 0 {vdd}
rvcc vcc_src vcc 0.2
vvddl vddl_src 0 {vlogic}
rvddl vddl_src vddl 0.2

* REFERENCE
* A 50 uA bench source with 100 Mohm of output resistance and its pad, fed
* from its own supply so that the vcc figures hold the DAC alone.
vbench bench 0 {vdd}
iiref bench iref 50u
riref bench iref 100meg
cpad iref 0 1p

* MODE PATH
vmode mode_src 0 pulse(0 {vlogic} 1u 0.5n 0.5n 1u 3u)
rmode mode_src mode 50
xbuf mode_eff mode vddl 0 sg13g2_buf_2
xls mode_eff mode_hv mode_hv_b vcc vddl 0 ld_level_shift
* Gate and wire of the inter-stage switch on mode_hv, and the wire to the DAC.
cmode_hv mode_hv 0 1p
cmode_hv_b mode_hv_b 0 0.1p

* DAC
xdac iref iref1 iref2 ith idet mode_hv mode_hv_b vcc 0 ld_dac

* LOADS
* Mirror heads of the stages, the window ladder and the detector.
vhead head 0 1.6
vload1 iref1 head 0
vload2 iref2 head 0
vloadth ith 0 0.7
vloaddet idet 0 0.5

.control
* LEG MARGIN
* Vsd less the model's saturation voltage (PSP vdss) of every conducting leg,
* outputs at 1.6 V. The sweep below gives the headroom itself.
op
let vtop = v(vcc_src)
let vl = v(vddl_src)
set vtop = "$&vtop"
set vl = "$&vl"
let vsd1 = v(vcc) - v(iref1)
let vsd2 = v(vcc) - v(iref2)
let margin = vector(4)
let margin[0] = vsd1 - @n.xdac.xmp1a.nsg13_hv_pmos[vdss]
let margin[1] = vsd1 - @n.xdac.xmp1b.nsg13_hv_pmos[vdss]
let margin[2] = vsd2 - @n.xdac.xmp2a.nsg13_hv_pmos[vdss]
let margin[3] = vsd2 - @n.xdac.xmp2b.nsg13_hv_pmos[vdss]
let vsd_margin_low_v = vecmin(margin)
print vsd_margin_low_v

* HEADROOM SWEEP, LOW MODE
* Both outputs move together from 1.0 V to vcc. The figure is the output
* voltage at which each current has fallen 1% from its value at 1.6 V.
dc vhead 1.0 $vtop 0.002
let vout = v(head)
let iout1 = i(vload1)
let iout2 = i(vload2)
meas dc nom1 find iout1 at=1.6
meas dc nom2 find iout2 at=1.6
let low1 = (vout gt 1.6) and (iout1 lt 0.99 * nom1)
let low2 = (vout gt 1.6) and (iout2 lt 0.99 * nom2)
let vout_1pct_iref1_low = vecmin(low1 * vout + (1 - low1) * 10)
let vout_1pct_iref2_low = vecmin(low2 * vout + (1 - low2) * 10)
print vout_1pct_iref1_low vout_1pct_iref2_low
set head1 = "$&vout_1pct_iref1_low"
set head2 = "$&vout_1pct_iref2_low"

* HIGH MODE
alter @vmode[pulse] = [ $vl 0 1u 0.5n 0.5n 1u 3u ]

op
let vsd1 = v(vcc) - v(iref1)
let vsd2 = v(vcc) - v(iref2)
let margin = vector(10)
let margin[0] = vsd1 - @n.xdac.xmp1a.nsg13_hv_pmos[vdss]
let margin[1] = vsd1 - @n.xdac.xmp1b.nsg13_hv_pmos[vdss]
let margin[2] = vsd1 - @n.xdac.xmp1c.nsg13_hv_pmos[vdss]
let margin[3] = vsd1 - @n.xdac.xmp1d.nsg13_hv_pmos[vdss]
let margin[4] = vsd1 - @n.xdac.xmp1e.nsg13_hv_pmos[vdss]
let margin[5] = vsd2 - @n.xdac.xmp2a.nsg13_hv_pmos[vdss]
let margin[6] = vsd2 - @n.xdac.xmp2b.nsg13_hv_pmos[vdss]
let margin[7] = vsd2 - @n.xdac.xmp2c.nsg13_hv_pmos[vdss]
let margin[8] = vsd2 - @n.xdac.xmp2d.nsg13_hv_pmos[vdss]
let margin[9] = vsd2 - @n.xdac.xmp2e.nsg13_hv_pmos[vdss]
let vsd_margin_high_v = vecmin(margin)
let leg_vdss_v = @n.xdac.xmp1c.nsg13_hv_pmos[vdss]
let psw_error_mv = (v(xdac.psw) - v(xdac.pbias)) * 1000
print vsd_margin_high_v leg_vdss_v psw_error_mv

dc vhead 1.0 $vtop 0.002
let vout = v(head)
let iout1 = i(vload1)
let iout2 = i(vload2)
meas dc nom1 find iout1 at=1.6
meas dc nom2 find iout2 at=1.6
let low1 = (vout gt 1.6) and (iout1 lt 0.99 * nom1)
let low2 = (vout gt 1.6) and (iout2 lt 0.99 * nom2)
let vout_1pct_iref1_high = vecmin(low1 * vout + (1 - low1) * 10)
let vout_1pct_iref2_high = vecmin(low2 * vout + (1 - low2) * 10)
let hm = vector(4)
let hm[0] = $head1
let hm[1] = $head2
let hm[2] = vout_1pct_iref1_high
let hm[3] = vout_1pct_iref2_high
let headroom_margin_v = vecmin(hm) - ($vtop - 0.2)
print vout_1pct_iref1_high vout_1pct_iref2_high headroom_margin_v

* Restore the pulse for the transient
alter @vmode[pulse] = [ 0 $vl 1u 0.5n 0.5n 1u 3u ]

save i(vload1) i(vload2) i(vloadth) i(vloaddet) i(vvcc) v(mode) v(mode_hv) v(mode_hv_b)
tran 0.1n 3u

let i1 = i(vload1)
let i2 = i(vload2)
let ith = -i(vloadth)
let idet = -i(vloaddet)
let icc = -i(vvcc)

* CURRENTS IN EACH MODE
meas tran i_iref1_low avg i1 from=0.85u to=0.99u
meas tran i_iref1_high avg i1 from=1.85u to=1.99u
meas tran i_iref2_low avg i2 from=0.85u to=0.99u
meas tran i_iref2_high avg i2 from=1.85u to=1.99u
meas tran i_ith_low avg ith from=0.85u to=0.99u
meas tran i_ith_high avg ith from=1.85u to=1.99u
meas tran i_idet_low avg idet from=0.85u to=0.99u
meas tran i_idet_high avg idet from=1.85u to=1.99u
meas tran i_vcc_low avg icc from=0.85u to=0.99u
meas tran i_vcc_high avg icc from=1.85u to=1.99u
let ratio_iref1 = i_iref1_high / i_iref1_low
let ratio_iref2 = i_iref2_high / i_iref2_low
print ratio_iref1 ratio_iref2

* LEVEL SHIFTER DELAY
* From the mode pin at half vddl to mode_hv and mode_hv_b at half vcc
let vl_half = $vl / 2
let vcc_half = $vtop / 2
meas tran ls_up_s trig v(mode) val=vl_half rise=1 targ v(mode_hv) val=vcc_half rise=1
meas tran ls_up_b_s trig v(mode) val=vl_half rise=1 targ v(mode_hv_b) val=vcc_half fall=1
meas tran ls_dn_s trig v(mode) val=vl_half fall=1 targ v(mode_hv) val=vcc_half fall=1
meas tran ls_dn_b_s trig v(mode) val=vl_half fall=1 targ v(mode_hv_b) val=vcc_half rise=1
let ls_delay_high_ns = ls_up_s * 1e9
let ls_delay_high_b_ns = ls_up_b_s * 1e9
let ls_delay_low_ns = ls_dn_s * 1e9
let ls_delay_low_b_ns = ls_dn_b_s * 1e9
print ls_delay_high_ns ls_delay_high_b_ns ls_delay_low_ns ls_delay_low_b_ns

* SETTLING
* Times count from the mode pin's edge. The 1% time is the last sample outside
* 1% of the step; the 63% time is the first sample past 63% of the step.
let edge_up = 1u + 0.25n
let edge_dn = 2u + 0.25n
let win_up = (time gt edge_up) and (time lt 1.99u)
let win_dn = (time gt edge_dn) and (time lt 2.99u)
let step1 = i_iref1_high - i_iref1_low
let step2 = i_iref2_high - i_iref2_low
let out1_up = win_up and (abs(i1 - i_iref1_high) gt 0.01 * step1)
let out2_up = win_up and (abs(i2 - i_iref2_high) gt 0.01 * step2)
let out1_dn = win_dn and (abs(i1 - i_iref1_low) gt 0.01 * step1)
let out2_dn = win_dn and (abs(i2 - i_iref2_low) gt 0.01 * step2)
let settle_iref1_high_ns = (vecmax(out1_up * time) - edge_up) * 1e9
let settle_iref2_high_ns = (vecmax(out2_up * time) - edge_up) * 1e9
let settle_iref1_low_ns = (vecmax(out1_dn * time) - edge_dn) * 1e9
let settle_iref2_low_ns = (vecmax(out2_dn * time) - edge_dn) * 1e9
let in1_up = win_up and (i1 - i_iref1_low gt 0.632 * step1)
let in2_up = win_up and (i2 - i_iref2_low gt 0.632 * step2)
let in1_dn = win_dn and (i_iref1_high - i1 gt 0.632 * step1)
let in2_dn = win_dn and (i_iref2_high - i2 gt 0.632 * step2)
let t63_iref1_high_ns = (vecmin(in1_up * time + (1 - in1_up) * 1) - edge_up) * 1e9
let t63_iref2_high_ns = (vecmin(in2_up * time + (1 - in2_up) * 1) - edge_up) * 1e9
let t63_iref1_low_ns = (vecmin(in1_dn * time + (1 - in1_dn) * 1) - edge_dn) * 1e9
let t63_iref2_low_ns = (vecmin(in2_dn * time + (1 - in2_dn) * 1) - edge_dn) * 1e9
print settle_iref1_high_ns settle_iref2_high_ns settle_iref1_low_ns settle_iref2_low_ns
print t63_iref1_high_ns t63_iref2_high_ns t63_iref1_low_ns t63_iref2_low_ns

* Worst excursion of the fixed sinks, and their last time outside 1% after
* either edge
let win_all = (time gt 1u) and (time lt 2.99u)
let dev_ith = win_all * abs(ith - i_ith_low) / i_ith_low
let dev_idet = win_all * abs(idet - i_idet_low) / i_idet_low
let ith_excursion_pct = vecmax(dev_ith) * 100
let idet_excursion_pct = vecmax(dev_idet) * 100
let late_ith = (dev_ith gt 0.01) * (time - edge_up - (time gt edge_dn) * 1u)
let late_idet = (dev_idet gt 0.01) * (time - edge_up - (time gt edge_dn) * 1u)
let settle_ith_ns = vecmax(late_ith) * 1e9
let settle_idet_ns = vecmax(late_idet) * 1e9
print ith_excursion_pct idet_excursion_pct settle_ith_ns settle_idet_ns

.endc
.end
