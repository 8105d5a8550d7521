rf_modestep: RF chain with a -25 dBm tone through high, low and high mode

.option method=gear reltol=1e-4
.param f0=1.95e9 pin_dbm=-25
.param vtone={sqrt(400*1e-3*pow(10, pin_dbm/10))}
.csparam pin_dbm={pin_dbm}

* SUPPLIES AND BIAS
vsup vsup 0 {vdd}
rsup vsup vcc 0.05
* DAC stand-in: 5 and 2 units, 2 ns edges, with the capacitance of a leg
isrc1 vcc iref1 pwl(0 100u 100n 100u 102n 40u 300n 40u 302n 100u)
isrc2 vcc iref2 pwl(0 500u 100n 500u 102n 200u 300n 200u 302n 500u)
cleg1 iref1 0 0.3p
cleg2 iref2 0 0.3p
vmode mode_src 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 300n 0 300.5n {vdd})
rmode mode_src mode_hv 1k
* stands in for ld_sense at vddl - 0.3 V
vsense sense 0 {vlogic-0.3}
vrep1 sense rep1 0
vrep2 sense rep2 0

* CHAIN
vrf rfin 0 dc 0 ac 1 sin(0 {vtone} {f0}) portnum 1 z0 50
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
save v(rfout) i(vrep1) i(vrep2) v(xst1.x) v(xst2.x) v(s1drain) v(s2drain) v(vcc) v(iref1) v(iref2)
+ v(xst1.m) v(xst2.m) v(xst1.vb) v(xst2.vb) v(xst2.fc) v(xst1.eref) v(xst2.eref) "xst1.e[0]" "xst2.e[0]"
tran 12.82p 500n 0 12.82p
rusage trantime tranpoints

* BIAS TIME CONSTANTS
* replica currents follow the bias lines and carry little RF
meas tran ia1 avg i(vrep1) from=90n to=100n
meas tran ib1 avg i(vrep1) from=290n to=300n
let lev = ia1 + 0.632*(ib1 - ia1)
meas tran tdown1 when i(vrep1)=lev fall=1 from=100n
let lev = ib1 + 0.632*(ia1 - ib1)
meas tran tup1 when i(vrep1)=lev rise=1 from=300n
let tau_down = (tdown1 - 100n)*1e9
let tau_up = (tup1 - 300n)*1e9
echo "tau_rep1_high_to_low_ns = $&tau_down"
echo "tau_rep1_low_to_high_ns = $&tau_up"
meas tran ia2 avg i(vrep2) from=90n to=100n
meas tran ib2 avg i(vrep2) from=290n to=300n
let lev = ia2 + 0.632*(ib2 - ia2)
meas tran tdown2 when i(vrep2)=lev fall=1 from=100n
let lev = ib2 + 0.632*(ia2 - ib2)
meas tran tup2 when i(vrep2)=lev rise=1 from=300n
let tau_down = (tdown2 - 100n)*1e9
let tau_up = (tup2 - 300n)*1e9
echo "tau_rep2_high_to_low_ns = $&tau_down"
echo "tau_rep2_low_to_high_ns = $&tau_up"

* peak Vce across both mode changes, on unit 0 of each array
let late = time ge 10n
let vce_array1 = vecmax((v(xst1.x) - v("xst1.e[0]"))*late)
let vce_array2 = vecmax((v(xst2.x) - v("xst2.e[0]"))*late)
let vce_ref1 = vecmax((v(xst1.m) - v(xst1.eref))*late)
let vce_ref2 = vecmax((v(xst2.m) - v(xst2.eref))*late)
let vce_fol1 = vecmax((v(vcc) - v(xst1.vb))*late)
let vce_fol2 = vecmax((v(xst2.fc) - v(xst2.vb))*late)
echo "vce_peak_array1 = $&vce_array1"
echo "vce_peak_array2 = $&vce_array2"
echo "vce_peak_reference1 = $&vce_ref1"
echo "vce_peak_reference2 = $&vce_ref2"
echo "vce_peak_follower1 = $&vce_fol1"
echo "vce_peak_follower2 = $&vce_fol2"

* ENVELOPE
* Fundamental by a DFT over 10 cycles, on windows ending every 5 ns after each change.
linearize v(rfout)
let tt = time
let ph = 2*pi*1.95e9*tt
let vc = v(rfout)*cos(ph)
let vs = v(rfout)*sin(ph)
let fin = vector(3)
let ends = vector(3)
let ends[0] = 100n
let ends[1] = 300n
let ends[2] = 500n
let n = 0
while n < 3
  let win = (tt ge ends[n] - 20*period) & (tt lt ends[n] - 6.4p)
  let fin[n] = 10*log10(((2*mean(vc*win)/mean(win))^2 + (2*mean(vs*win)/mean(win))^2)/100/1e-3)
  let n = n + 1
end
let g_high = fin[0] - pin_dbm
let g_low = fin[1] - pin_dbm
echo "gain_high_db = $&g_high"
echo "gain_low_db = $&g_low"
foreach step 1 2
  let t0 = ends[$step - 1]
  let last = 0
  let k = 1
  while k < 40
    let te = t0 + k*5n
    let win = (tt ge te - 10*period) & (tt lt te - 6.4p)
    let a = 10*log10(((2*mean(vc*win)/mean(win))^2 + (2*mean(vs*win)/mean(win))^2)/100/1e-3)
    if abs(a - fin[$step]) > 0.5
      let last = k*5
    end
    let k = k + 1
  end
  if $step = 1
    echo "settle_low_ns = $&last"
  else
    echo "settle_high_ns = $&last"
  end
end
.endc
.end
