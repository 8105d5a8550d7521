* ANALOG CORE
* Logic levels enter at the inputs of the sg13g2_buf_2 cells that drive the analog blocks, so a bench with static
* logic can tie them and the blocks still see a real driver.
.subckt ld_core rfin rfout vcc vddl gnd iref atest
+ mode_eff_d mode_sense_d check_ref_d sel0_d sel1_d en_d low_ok high_ok

* logic drivers
xbuf_mode mode_eff mode_eff_d vddl gnd sg13g2_buf_2
xbuf_sense mode_sense mode_sense_d vddl gnd sg13g2_buf_2
xbuf_ref check_ref check_ref_d vddl gnd sg13g2_buf_2
xbuf_sel0 sel0 sel0_d vddl gnd sg13g2_buf_2
xbuf_sel1 sel1 sel1_d vddl gnd sg13g2_buf_2
xbuf_en en en_d vddl gnd sg13g2_buf_2

* rf path
xmatch_in rfin s1_in gnd ld_match_in
xstage1 s1_in s1_out iref1 rep1 vcc gnd ld_stage1
xmatch_inter s1_out s2_in mode_hv vcc gnd ld_match_inter
xstage2 s2_in s2_out iref2 rep2 vcc gnd ld_stage2
xmatch_out s2_out rfout vcc gnd ld_match_out

* bias
xshift mode_eff mode_hv mode_hv_b vcc vddl gnd ld_level_shift
xdac iref iref1 iref2 ith idet mode_hv mode_hv_b vcc gnd ld_dac

* self-test and detector
xsense rep1 rep2 mode_sense sense1 sense2 vddl gnd ld_sense
xmux sense1 sense2 vdet sel0 sel1 en atest vddl gnd ld_atest_mux
xwindow atest ith check_ref low_ok high_ok vddl gnd ld_window
xdetector rfout vdet idet vddl gnd ld_detector
.ends ld_core

* WHOLE IP
.subckt ledge_drive rfin rfout vcc vddl gnd iref mode test clk pass done atest
xcore rfin rfout vcc vddl gnd iref atest mode_eff_d mode_sense_d check_ref_d sel0_d sel1_d en_d low_ok high_ok ld_core

* sequencer, co-simulated
aseq_in [clk test mode low_ok high_ok] [clk_q test_q mode_q low_ok_q high_ok_q] ld_seq_in
aseq [clk_q test_q mode_q low_ok_q high_ok_q]
+ [mode_eff_q mode_sense_q check_ref_q sel1_q sel0_q en_q pass_q done_q] ld_seq_model
aseq_out [mode_eff_q mode_sense_q check_ref_q sel1_q sel0_q en_q pass_q done_q]
+ [mode_eff_d mode_sense_d check_ref_d sel1_d sel0_d en_d pass_d done_d] ld_seq_out

* result drivers
xbuf_pass pass pass_d vddl gnd sg13g2_buf_2
xbuf_done done done_d vddl gnd sg13g2_buf_2
.ends ledge_drive

* The sequencer runs on vddl; the bridges stand at the logic's own boundary, ahead of the buffers.
.model ld_seq_in adc_bridge(in_low={0.4*vlogic} in_high={0.6*vlogic} rise_delay=10p fall_delay=10p)
.model ld_seq_out dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic} input_load=1f t_rise=0.2n t_fall=0.2n)
.model ld_seq_model d_cosim simulation="$ROOT/build/cosim/ld_seq_cosim.so" delay=0.3n
