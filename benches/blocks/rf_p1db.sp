rf_p1db: output 1 dB compression of the RF chain in each mode, stepped tone

.option method=gear reltol=1e-4
.param mode=1 pin_dbm=-25 f0=1.95e9
.param iref1_val={mode > 0.5 ? 100u : 40u}
.param iref2_val={mode > 0.5 ? 500u : 200u}
.param vtone={sqrt(400*1e-3*pow(10, pin_dbm/10))}

* SUPPLIES AND BIAS
vsup vsup 0 {vdd}
rsup vsup vcc 0.05
isrc1 vcc iref1 {iref1_val}
isrc2 vcc iref2 {iref2_val}
vmode mode_src 0 {mode*vdd}
rmode mode_src mode_hv 1k
* stands in for ld_sense at vddl - 0.3 V
vsense sense 0 {vlogic-0.3}
vrep1 sense rep1 0
vrep2 sense rep2 0

* CHAIN
vrf rfin 0 dc 0 ac 1 sin(0 {vtone} {f0}) portnum 1 z0 50
xmin rfin s1in 0 ld_match_in
xst1 s1in s1out iref1 rep1 vcc 0 ld_stage1
xmit s1out s2in mode_hv vcc 0 ld_match_inter
xst2 s2in s2out iref2 rep2 vcc 0 ld_stage2
xmout s2out rfout vcc 0 ld_match_out
vload rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
let period = 1/1.95e9
foreach m 1 0
  alterparam mode=$m
  if $m = 1
    set md = high
    set steps = ( -25 -17 -15 -13 -11 -9 -7 )
  else
    set md = low
    set steps = ( -25 -23 -21 -19 -17 -15 -13 )
  end
  set done = 0
  foreach p $steps
    alterparam pin_dbm=$p
    reset
    save v(rfout) v(s2out) v(s1out) v(vcc) v(xst1.x) v(xst2.x) v(xst1.vb) v(xst2.vb) v(xst2.fc) "xst1.e[0]" "xst2.e[0]"
    tran 12.82p 60n 0 12.82p
    let late = time ge 20n
    let vce_a1 = vecmax((v(xst1.x) - v("xst1.e[0]"))*late)
    let vce_a2 = vecmax((v(xst2.x) - v("xst2.e[0]"))*late)
    let vce_f1 = vecmax((v(vcc) - v(xst1.vb))*late)
    let vce_f2 = vecmax((v(xst2.fc) - v(xst2.vb))*late)
    let vds_c1 = vecmax((v(s1out) - v(xst1.x))*late)
    let vds_c2 = vecmax((v(s2out) - v(xst2.x))*late)
    set peaks = "$&vce_a1 $&vce_a2 $&vce_f1 $&vce_f2 $&vds_c1 $&vds_c2"
    linearize v(rfout)
    let tt = time
    let ph = 2*pi*1.95e9*tt
    let win = (tt ge 60n - 20*period) & (tt lt 60n - 6.4p)
    let pout = 10*log10(((2*mean(v(rfout)*cos(ph)*win)/mean(win))^2 + (2*mean(v(rfout)*sin(ph)*win)/mean(win))^2)/100/1e-3)
    let gain = pout - $p
    echo "step_$md pin $p pout $&pout gain $&gain"
    if $p = -25
      set gss = "$&gain"
    else
      let comp = $gss - gain
      if comp ge 1
        if $done = 0
          * interpolate the input at 1 dB compression between this step and the last
          let pin1 = $pprev + (1 - $cprev)*($p - $pprev)/(comp - $cprev)
          let op1 = pin1 + $gss - 1
          echo "op1db_dbm_$md = $&op1"
          echo "peaks_at_p1db_$md (vce array1 array2 follower1 follower2, vds cascode1 cascode2) = $peaks"
          set done = 1
        end
      end
    end
    let ctmp = $gss - gain
    set cprev = "$&ctmp"
    set pprev = $p
  end
end
.endc
.end
