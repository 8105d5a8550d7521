Sense loads in both modes, sense1 read through the test mux into the tester load
.option method=gear reltol=1e-4

* SUPPLY
vddl vddl 0 {vlogic}

* LOGIC PINS
* mode_l falls at 1 us, the replica currents follow over 20 ns.
vmode mode_src 0 pwl(0 {vlogic} 1u {vlogic} 1.0005u 0)
rmode mode_src mode_a 100
xbufm mode_l mode_a vddl 0 sg13g2_buf_2
ven en_a 0 {vlogic}
xbufe en en_a vddl 0 sg13g2_buf_2
vsel sel_a 0 0
xbufs0 sel0 sel_a vddl 0 sg13g2_buf_2
xbufs1 sel1 sel_a vddl 0 sg13g2_buf_2

* REPLICAS
irep1 rep1 0 pwl(0 0.5m 1u 0.5m 1.02u 0.2m)
irep2 rep2 0 pwl(0 0.5m 1u 0.5m 1.02u 0.2m)

* DUT AND LOAD
xdut rep1 rep2 mode_l sense1 sense2 vddl 0 ld_sense
vdet vdet 0 0.3
xmux sense1 sense2 vdet sel0 sel1 en atest vddl 0 ld_atest_mux
ctester atest 0 10p

.control
save v(vddl) v(sense1) v(sense2) v(rep1) v(rep2) v(atest)
tran 0.2n 2u
meas tran vddl_v find v(vddl) at=0.95u
meas tran sense1_high_v find v(sense1) at=0.95u
meas tran sense2_high_v find v(sense2) at=0.95u
meas tran rep1_high_v find v(rep1) at=0.95u
meas tran atest_high_v find v(atest) at=0.95u
meas tran sense1_low_v find v(sense1) at=1.95u
meas tran sense2_low_v find v(sense2) at=1.95u
meas tran rep1_low_v find v(rep1) at=1.95u
meas tran atest_low_v find v(atest) at=1.95u
let drop1_high_v = vddl_v - sense1_high_v
let drop2_high_v = vddl_v - sense2_high_v
let drop1_low_v = vddl_v - sense1_low_v
let drop2_low_v = vddl_v - sense2_low_v
let mux_error_mv = 1000 * abs(atest_low_v - sense1_low_v)

* Time for atest to stay within 1 mV of its final value after the mode change
let band = abs(v(atest) - atest_low_v)
let t_out = 1u
meas tran t_out when band=1m cross=last from=1u
let settle_ns = 1e9 * (t_out - 1u)

print sense1_high_v sense2_high_v drop1_high_v drop2_high_v rep1_high_v
print sense1_low_v sense2_low_v drop1_low_v drop2_low_v rep1_low_v
print atest_high_v atest_low_v mux_error_mv settle_ns
.endc
.end
