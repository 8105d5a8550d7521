Test mux stepping through its inputs into the tester load
.option method=gear reltol=1e-4

* SUPPLY
vddl vddl 0 {vlogic}

* INPUTS
* Source resistances: a sense output in low mode (tap and TG) and the detector's load resistor.
v0 s0 0 0.90
r0 s0 in0 1.8k
v1 s1 0 0.84
r1 s1 in1 1.8k
v2 s2 0 0.25
r2 s2 in2 4k

* LOGIC PINS
* Steps of 16 clocks at 30 MHz: in2, in0, in1, in2, none, then disabled.
ven en_a 0 pwl(0 0 0.2u 0 0.2005u {vlogic} 2.867u {vlogic} 2.8675u 0)
vs1 s1_a 0 pwl(0 0 0.2u 0 0.2005u {vlogic} 0.733u {vlogic} 0.7335u 0 1.8u 0 1.8005u {vlogic})
vs0 s0_a 0 pwl(0 0 1.267u 0 1.2675u {vlogic} 1.8u {vlogic} 1.8005u 0 2.333u 0 2.3335u {vlogic})
ren en_a en_b 100
rs1 s1_a s1_b 100
rs0 s0_a s0_b 100
xbe en en_b vddl 0 sg13g2_buf_2
xb1 sel1 s1_b vddl 0 sg13g2_buf_2
xb0 sel0 s0_b vddl 0 sg13g2_buf_2

* DUT AND LOAD
xdut in0 in1 in2 sel0 sel1 en out vddl 0 ld_atest_mux
ctester out 0 10p

.control
save v(out) v(in0) v(in1) v(in2)
tran 0.2n 3.4u
meas tran in2_v find v(in2) at=0.73u
meas tran out_in2_v find v(out) at=0.73u
meas tran out_in0_v find v(out) at=1.26u
meas tran out_in1_v find v(out) at=1.79u
meas tran out_in2b_v find v(out) at=2.33u
meas tran out_none_v find v(out) at=2.86u
meas tran out_off_v find v(out) at=3.39u
let err_in0_mv = 1000 * abs(out_in0_v - 0.90)
let err_in1_mv = 1000 * abs(out_in1_v - 0.84)
let err_in2_mv = 1000 * abs(out_in2b_v - in2_v)

* Settling to within 1 mV, from each select edge
let band0 = abs(v(out) - out_in0_v)
let band1 = abs(v(out) - out_in1_v)
let band2 = abs(v(out) - out_in2b_v)
let t0 = 0.733u
let t1 = 1.267u
let t2 = 1.8u
meas tran t0 when band0=1m cross=last from=0.733u to=1.26u
meas tran t1 when band1=1m cross=last from=1.267u to=1.79u
meas tran t2 when band2=1m cross=last from=1.8u to=2.33u
let settle_in0_ns = 1e9 * (t0 - 0.733u)
let settle_in1_ns = 1e9 * (t1 - 1.267u)
let settle_in2_ns = 1e9 * (t2 - 1.8u)
let settle_max_ns = max(settle_in0_ns, max(settle_in1_ns, settle_in2_ns))

print out_in0_v out_in1_v out_in2b_v out_none_v out_off_v
print err_in0_mv err_in1_mv err_in2_mv
print settle_in0_ns settle_in1_ns settle_in2_ns settle_max_ns
.endc
.end
