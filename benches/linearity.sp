* linearity: 0.3, 2.5 and 4.7 uA converted back to back

* starts at the settled references, so START needs no power-up wait
.param tstart=0.4u vdd_start={vdd}
.ic v(xcore.vcmr)={0.65*vdd} v(xcore.vtf)={0.65*vdd+12.7m} v(xcore.vtc)={0.65*vdd-33.2m}
.include include/converter.inc
* steps to the next current on the VALID of each conversion, before the next
* RESET ends; the decoder refuses a run where it moved while integrating
BIIN  vnom iins i = 0.3u + 2.2u*(0.5+0.5*tanh((v(count)-0.5)*20))
+ + 2.2u*(0.5+0.5*tanh((v(count)-1.5)*20))

.control
save v(vdd) v(start) v(valid) v(int_rst) v(in_sel) v(cmp_en) v(en0) v(en1) v(en2) v(en3)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(ovr) v(zerr) v(xcore.out) v(xcore.vtf) v(xcore.vtc) v(xcore.xcmp.seen)
+ v(xcore.xcmp.seencoarse) i(viins) v(count)
* stop three quarters into the third VALID; linearize pads the rest of the window with zeros
stop when v(count) > 2.75
* steps of at most 0.1 ns: with steps up to 0.25 ns a comparator latch's
* Newton solve still ran away in a fullscale run at ss_cold (design notes 1.10)
tran 0.25n 33u 0 0.1n
linearize
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(vdd) v(start) v(valid) v(int_rst) v(in_sel) v(cmp_en) v(en0)
+ v(en1) v(en2) v(en3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(ovr) v(zerr) v(xcore.out) v(xcore.vtf) v(xcore.vtc)
+ v(xcore.xcmp.seen) v(xcore.xcmp.seencoarse) i(viins)
.endc
.end
