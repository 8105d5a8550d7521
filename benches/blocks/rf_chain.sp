rf_chain: input match, stage 1, inter-stage match, stage 2 and output match in both modes

.option method=gear reltol=1e-4
.param mode=1 pin_dbm=-25 f0=1.95e9
.param iref1_val={mode > 0.5 ? 400u : 160u}
.param iref2_val={mode > 0.5 ? 500u : 200u}
.param vtone={sqrt(400*1e-3*pow(10, pin_dbm/10))}
.csparam pin_dbm={pin_dbm}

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
vrf rfin 0 dc 0 ac 1 sin(0 {vtone} {f0} 20n) portnum 1 z0 50
xmin rfin s1in 0 ld_match_in
xst1 s1in s1out iref1 rep1 vcc 0 ld_stage1
vic1 s1drain s1out 0
xmit s1drain s2in mode_hv vcc 0 ld_match_inter
xst2 s2in s2out iref2 rep2 vcc 0 ld_stage2
vic2 s2drain s2out 0
xmout s2drain rfout vcc 0 ld_match_out
vload rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
let period = 1/1.95e9
foreach m 1 0
  alterparam mode=$m
  reset
  if $m = 1
    set md = high
  else
    set md = low
  end

  * SMALL SIGNAL
  sp lin 11 1.9e9 2.0e9
  let s21_all = db(S_2_1)
  let s21_db = s21_all[5]
  let s11_max_db = vecmax(db(S_1_1))
  echo "s21_db_$md = $&s21_db"
  echo "s11_max_db_$md = $&s11_max_db"
  ac lin 1 1.95e9 1.95e9
  let interstage_db = db(i(vic2)/i(vic1))
  echo "interstage_gain_db_$md = $&interstage_db"

  * TONE
  * The tone starts at 20 ns, so idle currents are read before it and the Vce peaks with it.
  save v(rfout) v(s1in) v(s2in) v(s1drain) v(s2drain) i(vic1) i(vic2) i(vrep1) i(vrep2) v(vcc)
  + v(iref1) v(iref2) v(rep1) v(rep2) v(xst1.x) v(xst2.x) v(xst1.m) v(xst2.m) v(xst1.vb) v(xst2.vb)
  + v(xst1.eref[0]) v(xst2.eref[0]) v(xst1.erep[0]) v(xst2.erep[0]) v(xst1.fc) v(xst2.fc)
  + "xst1.e[0]" "xst1.e[1]" "xst1.e[2]" "xst1.e[3]" "xst1.e[4]" "xst1.e[5]" "xst1.e[6]" "xst1.e[7]" "xst1.e[8]"
  + "xst2.e[0]" "xst2.e[1]" "xst2.e[2]" "xst2.e[3]" "xst2.e[4]" "xst2.e[5]" "xst2.e[6]" "xst2.e[7]" "xst2.e[8]" "xst2.e[9]"
  + "xst2.e[10]" "xst2.e[11]" "xst2.e[12]" "xst2.e[13]" "xst2.e[14]" "xst2.e[15]" "xst2.e[16]" "xst2.e[17]" "xst2.e[18]" "xst2.e[19]"
  + "xst2.e[20]" "xst2.e[21]" "xst2.e[22]" "xst2.e[23]" "xst2.e[24]" "xst2.e[25]" "xst2.e[26]" "xst2.e[27]" "xst2.e[28]" "xst2.e[29]"
  + "xst2.e[30]" "xst2.e[31]" "xst2.e[32]" "xst2.e[33]" "xst2.e[34]" "xst2.e[35]" "xst2.e[36]" "xst2.e[37]" "xst2.e[38]" "xst2.e[39]"
  + "xst2.e[40]" "xst2.e[41]" "xst2.e[42]" "xst2.e[43]" "xst2.e[44]" "xst2.e[45]" "xst2.e[46]" "xst2.e[47]" "xst2.e[48]" "xst2.e[49]"
  tran 12.82p 80n 0 12.82p
  rusage trantime tranpoints
  let idle = (time ge 15n) & (time le 19n)
  let i_stage1 = 1e3*mean(i(vic1)*idle)/mean(idle)
  let i_stage2 = 1e3*mean(i(vic2)*idle)/mean(idle)
  let i_rep1 = 1e3*mean(i(vrep1)*idle)/mean(idle)
  let i_rep2 = 1e3*mean(i(vrep2)*idle)/mean(idle)
  let v_head1 = mean(v(iref1)*idle)/mean(idle)
  let v_head2 = mean(v(iref2)*idle)/mean(idle)
  echo "i_stage1_ma_$md = $&i_stage1"
  echo "i_stage2_ma_$md = $&i_stage2"
  echo "i_rep1_ma_$md = $&i_rep1"
  echo "i_rep2_ma_$md = $&i_rep2"
  echo "v_head1_$md = $&v_head1"
  echo "v_head2_$md = $&v_head2"
  set i1_$md = "$&i_stage1"
  set i2_$md = "$&i_stage2"
  set r1_$md = "$&i_rep1"
  set r2_$md = "$&i_rep2"

  * peak Vce of every npn13G2, after the start-up
  let late = time ge 10n
  let vce_arr1 = 0
  foreach u 0 1 2 3 4 5 6 7 8
    let vp = vecmax((v(xst1.x) - v("xst1.e[$u]"))*late)
    if vp > vce_arr1
      let vce_arr1 = vp
    end
  end
  let vce_arr2 = 0
  foreach u 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
    let vp = vecmax((v(xst2.x) - v("xst2.e[$u]"))*late)
    if vp > vce_arr2
      let vce_arr2 = vp
    end
  end
  let vce_diode1 = vecmax((v(iref1) - v(xst1.m))*late)
  let vce_ref1 = vecmax((v(xst1.m) - v("xst1.eref[0]"))*late)
  let vce_fol1 = vecmax((v(xst1.fc) - v(xst1.vb))*late)
  let vce_rep1 = vecmax((v(rep1) - v("xst1.erep[0]"))*late)
  let vce_diode2 = vecmax((v(iref2) - v(xst2.m))*late)
  let vce_ref2 = vecmax((v(xst2.m) - v("xst2.eref[0]"))*late)
  let vce_fol2 = vecmax((v(xst2.fc) - v(xst2.vb))*late)
  let vce_rep2 = vecmax((v(rep2) - v("xst2.erep[0]"))*late)
  let vds_cas1 = vecmax((v(s1drain) - v(xst1.x))*late)
  let vds_cas2 = vecmax((v(s2drain) - v(xst2.x))*late)
  echo "vce_peak_array1_$md = $&vce_arr1"
  echo "vce_peak_array2_$md = $&vce_arr2"
  echo "vce_peak_diode1_$md = $&vce_diode1"
  echo "vce_peak_reference1_$md = $&vce_ref1"
  echo "vce_peak_follower1_$md = $&vce_fol1"
  echo "vce_peak_diode2_$md = $&vce_diode2"
  echo "vce_peak_reference2_$md = $&vce_ref2"
  echo "vce_peak_follower2_$md = $&vce_fol2"
  echo "vce_peak_replica1_$md = $&vce_rep1"
  echo "vce_peak_replica2_$md = $&vce_rep2"
  echo "vds_peak_cascode1_$md = $&vds_cas1"
  echo "vds_peak_cascode2_$md = $&vds_cas2"

end
let ratio1 = $i1_high/$i1_low
let ratio2 = $i2_high/$i2_low
echo "ratio_stage1 = $&ratio1"
echo "ratio_stage2 = $&ratio2"
let ratio3 = $r1_high/$r1_low
let ratio4 = $r2_high/$r2_low
echo "ratio_replica1 = $&ratio3"
echo "ratio_replica2 = $&ratio4"
.endc
.end
