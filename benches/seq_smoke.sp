* seq_smoke: sequencer in d_cosim against a behavioural integrator

* ============================================================================
* seq_smoke.sp   d_cosim sequencer smoke test with a stand-in front end
* ============================================================================

* This deck is run by hand, not by signoff, so $ROOT must be replaced with
* the project root first. The stand-in front end is test scaffolding only.

.param vdd=1.2
.param iin=2.5u
.include "$ROOT/benches/seq_cosim.inc"

* ----------------------------------------------------------------------------
* Supply, clock and controls
* ----------------------------------------------------------------------------
v_supply supply 0 {vdd}
r_supply supply vdd 1
v_clk    clk_src 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
r_clk    clk_src clk 200
v_rst    rst_src 0 pwl(0 0 30n 0 30.1n {vdd})
r_rst    rst_src rst_n 200
v_start  start_src 0 pwl(0 0 120n 0 120.1n {vdd} 7.2u {vdd} 7.2001u 0)
r_start  start_src start 200

x_seq clk rst_n start cmp_out en0 en1 en2 en3 in_sel int_rst ref_sel cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid ovr zerr
+ vdd 0 seq_cosim

* ----------------------------------------------------------------------------
* Stand-in front end, 1 mV per LSB, V_TF at 0.6 V
* ----------------------------------------------------------------------------
.param vtf=0.6 vtc={vtf-0.076} vreset={vtf-0.0223}
c_int  vo 0 7.8125p
b_unit 0 vo i = 2.5u*(u(v(en0)-0.6)+u(v(en1)-0.6)+u(v(en2)-0.6)+u(v(en3)-0.6))*u(v(clk)-0.6)
b_iin  vo 0 i = {iin}*u(v(in_sel)-0.6)
b_rst  vo 0 i = u(v(int_rst)-0.6)*(v(vo)-{vreset})/1k
b_diff diff 0 v = v(vo) - (v(ref_sel) > 0.6 ? {vtf} : {vtc})

* Comparator fires 1.5 ns after the falling edge while CMP_EN is high
.model cmp_bridge adc_bridge (in_low=0 in_high=0 rise_delay=10p fall_delay=10p)
.model half_bridge adc_bridge (in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
.model fire_and d_and (rise_delay=1.5n fall_delay=100p)
.model clk_inv d_inverter (rise_delay=10p fall_delay=10p)
.model cmp_ff d_dff (clk_delay=100p set_delay=100p reset_delay=100p)
.model cmp_dac dac_bridge (out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
a_cmp    [diff] [cmp_d] cmp_bridge
a_ctl    [clk cmp_en] [clk_d cmp_en_d] half_bridge
a_clkn   clk_d clkn_d clk_inv
a_fire   [cmp_en_d clkn_d] fire_d fire_and
a_latch  cmp_d fire_d zero_d zero_d cmp_q cmp_qn cmp_ff
a_zero   zero_d zero_src
.model zero_src d_pulldown
a_cmpout [cmp_q] [cmp_out] cmp_dac

.control
set num_threads=1
save clk en0 en1 en2 en3 in_sel int_rst ref_sel cmp_en cmp_out valid vo
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ovr zerr
tran 20p 7.3u
meas tran valid_at when v(valid)=0.6 rise=1
meas tran code0 find v(code0) at=7.15u
meas tran code1 find v(code1) at=7.15u
meas tran code2 find v(code2) at=7.15u
meas tran code3 find v(code3) at=7.15u
meas tran code4 find v(code4) at=7.15u
meas tran code5 find v(code5) at=7.15u
meas tran code6 find v(code6) at=7.15u
meas tran code7 find v(code7) at=7.15u
meas tran code8 find v(code8) at=7.15u
meas tran code9 find v(code9) at=7.15u
let code = (code0 gt 0.6) + 2*(code1 gt 0.6) + 4*(code2 gt 0.6) + 8*(code3 gt 0.6) + 16*(code4 gt 0.6) + 32*(code5 gt 0.6) + 64*(code6 gt 0.6) + 128*(code7 gt 0.6) + 256*(code8 gt 0.6) + 512*(code9 gt 0.6)
echo "valid_at_us = $&valid_at"
echo "code = $&code"
rusage time
wrdata seq_smoke.txt v(clk) v(en0) v(en1) v(en2) v(en3) v(cmp_en) v(cmp_out) v(in_sel) v(int_rst) v(valid) v(vo)
.endc
.end
