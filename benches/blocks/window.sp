Window comparators: trip points in both check_ref settings and with iref open
.option method=gear reltol=1e-4

* SUPPLY
vddl vddl 0 {vlogic}
rh1 vddl half 1meg
rh2 half 0 1meg

* LOGIC PINS
xblo lo_x 0 vddl 0 sg13g2_buf_2
xbhi hi_x vddl vddl 0 sg13g2_buf_2

* WINDOW, IN SWEPT BELOW VDDL
* The input source has the resistance of a sense tap read through the mux.
vdrop vddl in_a dc 0.3
rin in_a in_w 1.8k
ithw ith_w 0 20u
xwin in_w ith_w lo_x low_w high_w vddl 0 ld_window

* REFERENCE CHECK, ITH SWEPT
vinr vddl in_r 0.3
ithr ith_r 0 20u
xref in_r ith_r hi_x low_r high_r vddl 0 ld_window

* REFERENCE CHECK AT 20 UA
vinn vddl in_n 0.3
ithn ith_n 0 20u
xnom in_n ith_n hi_x low_n high_n vddl 0 ld_window

* IREF OPEN: ith floats, the sense node sits at vddl
rino vddl in_o 1.8k
xopr in_o ith_o hi_x low_o high_o vddl 0 ld_window
rinp vddl in_p 1.8k
xopw in_p ith_p lo_x low_p high_p vddl 0 ld_window

* SEQUENCER INPUT LOADS
cl1 low_w 0 5f
ch1 high_w 0 5f
cl2 low_r 0 5f
ch2 high_r 0 5f

.control
dc vdrop 0.1 0.5 0.5m
let dropw = v(vddl) - v(in_w)
meas dc low_trip_drop_v find dropw when v(low_w)=v(half) cross=1
meas dc high_trip_drop_v find dropw when v(high_w)=v(half) cross=1
print low_trip_drop_v high_trip_drop_v

dc ithr 0.1u 40u 20n
meas dc vddl_v find v(vddl) at=20u
meas dc ref_low_trip_v find v(ith_r) when v(low_r)=v(half) cross=1
meas dc ref_high_trip_v find v(ith_r) when v(high_r)=v(half) cross=1
let ref_low_trip_frac = ref_low_trip_v / vddl_v
let ref_high_trip_frac = ref_high_trip_v / vddl_v
print ref_low_trip_frac ref_high_trip_frac

op
let bottom_frac = v(ith_n) / v(vddl)
let ref_low_ok = v(low_n) / v(vddl)
let ref_high_ok = v(high_n) / v(vddl)
let open_ref_low_ok = v(low_o) / v(vddl)
let open_ref_high_ok = v(high_o) / v(vddl)
let open_win_low_ok = v(low_p) / v(vddl)
let open_win_high_ok = v(high_p) / v(vddl)
let ith_open_v = v(ith_o)

print bottom_frac ref_low_ok ref_high_ok
print ith_open_v open_ref_low_ok open_ref_high_ok open_win_low_ok open_win_high_ok
.endc
.end
