ledge-drive DC power, start-up and bias in each mode
.include $ROOT/spice/ledge_drive.spice

* SUPPLIES AND BIAS
* Supplies ramp with test low. Outside test mode the sequencer passes the mode pin straight through, so the
* buffers' inputs carry the mode level here, high through start-up and low from 700 ns.
vvcc vcc 0 pwl(0 0 100n {vdd})
vvddl vddl 0 pwl(0 0 100n {vlogic})
iiref 0 iref pwl(0 0 100n 50u)
vmode mode_d 0 pwl(0 0 100n {vlogic} 700n {vlogic} 700.5n 0)
vref ref_d 0 0
vsel sel_d 0 0
ven en_d 0 0
catest atest 0 10p

* NO RF
rsrc rfin 0 50
rload rfout 0 50

xdut rfin rfout vcc vddl 0 iref atest mode_d mode_d ref_d sel_d sel_d en_d low_ok high_ok ld_core

* SOLVER
* KLU takes about 0.6 of Sparse's time here, with the same currents, heads and margins to the last printed digit.
.option klu
.tran 0.2n 1300n 0 1n
.save v(vcc) v(vddl) v(mode_d) i(vvcc) i(vvddl) v(xdut.iref1) v(xdut.iref2)
.save l.xdut.xmatch_inter.xl1.l1#branch l.xdut.xmatch_out.xl1.l1#branch
.save @n.xdut.xdac.xmp1a.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp1b.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp1c.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp1d.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp1e.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp2a.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp2b.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp2c.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp2d.nsg13_hv_pmos[vdss] @n.xdut.xdac.xmp2e.nsg13_hv_pmos[vdss]
.control
run

* SUPPLY CURRENT AND POWER
meas tran vcc_high avg v(vcc) from=600n to=700n
meas tran icc_high avg i(vvcc) from=600n to=700n
meas tran vddl_high avg v(vddl) from=600n to=700n
meas tran iddl_high avg i(vvddl) from=600n to=700n
meas tran vcc_low avg v(vcc) from=1200n to=1300n
meas tran icc_low avg i(vvcc) from=1200n to=1300n
meas tran vddl_low avg v(vddl) from=1200n to=1300n
meas tran iddl_low avg i(vvddl) from=1200n to=1300n
let pdc_high = -1e3*(vcc_high*icc_high + vddl_high*iddl_high)
let pdc_low = -1e3*(vcc_low*icc_low + vddl_low*iddl_low)
let icc_high_ma = -1e3*icc_high
let iddl_high_ma = -1e3*iddl_high
let icc_low_ma = -1e3*icc_low
let iddl_low_ma = -1e3*iddl_low
echo "pdc_high_mw = $&pdc_high"
echo "pdc_low_mw = $&pdc_low"
echo "icc_high_ma = $&icc_high_ma"
echo "iddl_high_ma = $&iddl_high_ma"
echo "icc_low_ma = $&icc_low_ma"
echo "iddl_low_ma = $&iddl_low_ma"

* STAGE CURRENTS
let i_stage1 = l.xdut.xmatch_inter.xl1.l1#branch
let i_stage2 = l.xdut.xmatch_out.xl1.l1#branch
meas tran i1_high avg i_stage1 from=600n to=700n
meas tran i2_high avg i_stage2 from=600n to=700n
meas tran i1_low avg i_stage1 from=1200n to=1300n
meas tran i2_low avg i_stage2 from=1200n to=1300n
let i1_high_ma = 1e3*i1_high
let i2_high_ma = 1e3*i2_high
let i1_low_ma = 1e3*i1_low
let i2_low_ma = 1e3*i2_low
let ratio_stage1 = i1_high/i1_low
let ratio_stage2 = i2_high/i2_low
echo "i_stage1_high_ma = $&i1_high_ma"
echo "i_stage2_high_ma = $&i2_high_ma"
echo "i_stage1_low_ma = $&i1_low_ma"
echo "i_stage2_low_ma = $&i2_low_ma"
echo "ratio_stage1 = $&ratio_stage1"
echo "ratio_stage2 = $&ratio_stage2"

* MIRROR HEADS
meas tran head1_high avg v(xdut.iref1) from=600n to=700n
meas tran head2_high avg v(xdut.iref2) from=600n to=700n
meas tran head1_low avg v(xdut.iref1) from=1200n to=1300n
meas tran head2_low avg v(xdut.iref2) from=1200n to=1300n
echo "head1_high_v = $&head1_high"
echo "head2_high_v = $&head2_high"

let mode = v(mode_d)
set wr_singlescale
set wr_vecnames
wrdata power.dat mode i_stage1 i_stage2

* DAC LEG MARGIN
* Vsd less the PSP saturation voltage (vdss) of every conducting leg, averaged over each mode's window of the
* transient. An operating point with the supplies held failed in some mismatch samples, so none is run.
let vsd1 = v(vcc) - v(xdut.iref1)
let vsd2 = v(vcc) - v(xdut.iref2)
let leg1a = vsd1 - @n.xdut.xdac.xmp1a.nsg13_hv_pmos[vdss]
let leg1b = vsd1 - @n.xdut.xdac.xmp1b.nsg13_hv_pmos[vdss]
let leg1c = vsd1 - @n.xdut.xdac.xmp1c.nsg13_hv_pmos[vdss]
let leg1d = vsd1 - @n.xdut.xdac.xmp1d.nsg13_hv_pmos[vdss]
let leg1e = vsd1 - @n.xdut.xdac.xmp1e.nsg13_hv_pmos[vdss]
let leg2a = vsd2 - @n.xdut.xdac.xmp2a.nsg13_hv_pmos[vdss]
let leg2b = vsd2 - @n.xdut.xdac.xmp2b.nsg13_hv_pmos[vdss]
let leg2c = vsd2 - @n.xdut.xdac.xmp2c.nsg13_hv_pmos[vdss]
let leg2d = vsd2 - @n.xdut.xdac.xmp2d.nsg13_hv_pmos[vdss]
let leg2e = vsd2 - @n.xdut.xdac.xmp2e.nsg13_hv_pmos[vdss]
let least_high = 1
foreach leg leg1a leg1b leg1c leg1d leg1e leg2a leg2b leg2c leg2d leg2e
  meas tran excess avg $leg from=600n to=700n
  if excess lt least_high
    let least_high = excess
  end
end
* The switched legs are off in low mode.
let least_low = 1
foreach leg leg1a leg1b leg2a leg2b
  meas tran excess avg $leg from=1200n to=1300n
  if excess lt least_low
    let least_low = excess
  end
end
let least_high = 1e3*least_high
let least_low = 1e3*least_low
echo "dac_margin_high_mv = $&least_high"
echo "dac_margin_low_mv = $&least_low"
.endc
.end
