ld_seq through d_cosim: a good self-test, then one with step 3 out of the window
.option method=gear reltol=1e-4

* SUPPLY
vvddl vddl_src 0 {vlogic}
rvddl vddl_src vddl 0.2

* CLOCK AND STATIC PINS
* 26 MHz, 0.5 ns edges, 50 ohm source into the pad.
vclk clk_src 0 pulse(0 {vlogic} 5n 0.5n 0.5n 18.73n 38.46n)
rclk clk_src clk 50
cclk clk 0 0.2p

* test is high for two sessions. mode is high in the first and low in the second.
vtest test_src 0 pwl(0 0 0.3u 0 0.3005u {vlogic} 4u {vlogic} 4.0005u 0 4.5u 0 4.5005u {vlogic})
rtest test_src test 1k
vmode mode_src 0 pwl(0 {vlogic} 4.2u {vlogic} 4.2005u 0)
rmode mode_src mode 1k

* WINDOW COMPARATOR STAND-INS
* high_ok drops in the second session around the end of step 3 only: step 3
* samples near 7.0 us, step 2 near 6.35 us and step 4 near 7.6 us.
vlow low_src 0 {vlogic}
rlow low_src low_ok 1k
vhigh high_src 0 pwl(0 {vlogic} 6.6u {vlogic} 6.6005u 0 7.3u 0 7.3005u {vlogic})
rhigh high_src high_ok 1k

* SEQUENCER
.model seq_in adc_bridge(in_low={0.4*vlogic} in_high={0.6*vlogic} rise_delay=10p fall_delay=10p)
.model seq_out dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic} input_load=1f t_rise=0.2n t_fall=0.2n)
.model seq d_cosim simulation="$ROOT/build/cosim/ld_seq_cosim.so" delay=0.3n

aseq_in [clk test mode low_ok high_ok] [clk_d test_d mode_d low_ok_d high_ok_d] seq_in
aseq [clk_d test_d mode_d low_ok_d high_ok_d]
+ [mode_eff_d mode_sense_d check_ref_d sel1_d sel0_d amux_en_d pass_d done_d] seq
aseq_out [mode_eff_d mode_sense_d check_ref_d sel1_d sel0_d amux_en_d pass_d done_d]
+ [mode_eff_q mode_sense_q check_ref_q sel1_q sel0_q amux_en_q pass_q done_q] seq_out

* OUTPUT BUFFERS
xbuf1 mode_eff mode_eff_q vddl 0 sg13g2_buf_2
xbuf2 mode_sense mode_sense_q vddl 0 sg13g2_buf_2
xbuf3 check_ref check_ref_q vddl 0 sg13g2_buf_2
xbuf4 amux_sel1 sel1_q vddl 0 sg13g2_buf_2
xbuf5 amux_sel0 sel0_q vddl 0 sg13g2_buf_2
xbuf6 amux_en amux_en_q vddl 0 sg13g2_buf_2
xbuf7 pass pass_q vddl 0 sg13g2_buf_2
xbuf8 done done_q vddl 0 sg13g2_buf_2
cl1 mode_eff 0 50f
cl2 mode_sense 0 50f
cl3 check_ref 0 20f
cl4 amux_sel1 0 20f
cl5 amux_sel0 0 20f
cl6 amux_en 0 20f
cl7 pass 0 20f
cl8 done 0 20f

.control
save v(done) v(pass) v(mode_eff) v(mode_sense) v(check_ref) v(amux_en) v(amux_sel1) v(amux_sel0) v(vddl)
tran 1n 8u

* Logic levels read at half of vddl
let half = 0.5 * v(vddl)
let done_l = v(done) gt half
let pass_l = v(pass) gt half
let eff_l = v(mode_eff) gt half
let sense_l = v(mode_sense) gt half
let ref_l = v(check_ref) gt half
let en_l = v(amux_en) gt half
let sel_l = 2 * (v(amux_sel1) gt half) + (v(amux_sel0) gt half)

* FIRST SESSION, EVERY STEP IN THE WINDOW
meas tran done_good find done_l at=3.9u
meas tran pass_good find pass_l at=3.9u
meas tran sel_good_done find sel_l at=3.9u
meas tran check_ref_step0 find ref_l at=0.5u
meas tran mode_eff_step3 find eff_l at=2.4u
meas tran mode_sense_step3 find sense_l at=2.4u

* RESET BY TEST, NO CLOCK NEEDED
meas tran done_after_reset find done_l at=4.1u
meas tran amux_en_after_reset find en_l at=4.1u

* SECOND SESSION, STEP 3 OUT OF THE WINDOW
meas tran done_bad find done_l at=7.9u
meas tran pass_bad find pass_l at=7.9u
meas tran mode_eff_step1 find eff_l at=5.4u
meas tran mode_eff_bad_done find eff_l at=7.9u

meas tran t_done_good when done_l=0.5 rise=1
meas tran t_done_bad when done_l=0.5 rise=2
.endc
.end
