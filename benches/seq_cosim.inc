* ============================================================================
* seq_cosim.inc   sequencer in d_cosim with bridges and output loads
* ============================================================================

.subckt seq_cosim CLK RST_N START CMP_OUT EN0 EN1 EN2 EN3 IN_SEL INT_RST
+ REF_SEL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ VALID OVR ZERR VDD VSS

* Input bridges
.model seq_in adc_bridge (in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)
a_in [CLK RST_N START CMP_OUT] [clk_d rst_n_d start_d cmp_out_d] seq_in

* Sequencer
.model seq_logic d_cosim (simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/rtl/cdsadc_seq_cosim.vvp"])
a_seq [clk_d rst_n_d start_d cmp_out_d]
+ [en0_d en1_d en2_d en3_d in_sel_d int_rst_d ref_sel_d cmp_en_d
+  code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d
+  code9_d valid_d ovr_d zerr_d] seq_logic

* Output bridges
.model seq_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)
a_out [en0_d en1_d en2_d en3_d in_sel_d int_rst_d ref_sel_d cmp_en_d]
+ [en0_a en1_a en2_a en3_a in_sel_a int_rst_a ref_sel_a cmp_en_a] seq_out
a_code [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d
+ code8_d code9_d valid_d ovr_d zerr_d]
+ [code0_a code1_a code2_a code3_a code4_a code5_a code6_a code7_a code8_a
+  code9_a valid_a ovr_a zerr_a] seq_out

* Standard-cell drive of the core inputs, about 1 kohm and 5 fF
r_en0     en0_a     EN0     1k
r_en1     en1_a     EN1     1k
r_en2     en2_a     EN2     1k
r_en3     en3_a     EN3     1k
r_in_sel  in_sel_a  IN_SEL  1k
r_int_rst int_rst_a INT_RST 1k
r_ref_sel ref_sel_a REF_SEL 1k
r_cmp_en  cmp_en_a  CMP_EN  1k
c_en0     EN0     VSS 5f
c_en1     EN1     VSS 5f
c_en2     EN2     VSS 5f
c_en3     EN3     VSS 5f
c_in_sel  IN_SEL  VSS 5f
c_int_rst INT_RST VSS 5f
c_ref_sel REF_SEL VSS 5f
c_cmp_en  CMP_EN  VSS 5f

* Status outputs
r_code0 code0_a CODE0 1k
r_code1 code1_a CODE1 1k
r_code2 code2_a CODE2 1k
r_code3 code3_a CODE3 1k
r_code4 code4_a CODE4 1k
r_code5 code5_a CODE5 1k
r_code6 code6_a CODE6 1k
r_code7 code7_a CODE7 1k
r_code8 code8_a CODE8 1k
r_code9 code9_a CODE9 1k
r_valid valid_a VALID 1k
r_ovr   ovr_a   OVR   1k
r_zerr  zerr_a  ZERR  1k
c_code0 CODE0 VSS 5f
c_code1 CODE1 VSS 5f
c_code2 CODE2 VSS 5f
c_code3 CODE3 VSS 5f
c_code4 CODE4 VSS 5f
c_code5 CODE5 VSS 5f
c_code6 CODE6 VSS 5f
c_code7 CODE7 VSS 5f
c_code8 CODE8 VSS 5f
c_code9 CODE9 VSS 5f
c_valid VALID VSS 5f
c_ovr   OVR   VSS 5f
c_zerr  ZERR  VSS 5f

.ends seq_cosim
