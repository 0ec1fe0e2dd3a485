* linearity: 0.3, 2.5 and 4.7 uA converted back to back

.param tstart=2u
.include include/converter.inc
* the input steps while the converter is past its integrate window; the
* decoder refuses a run where it moved while integrating
IIN   vnom iins pwl(0 0.3u 7.8u 0.3u 7.81u 2.5u 14.5u 2.5u 14.51u 4.7u)

.control
save v(start) v(valid) v(int_rst) v(in_sel) v(cmp_en) v(en0) v(en1) v(en2) v(en3)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8)
+ v(code9) v(ovr) v(zerr) v(xcore.out) v(xcore.vtf) v(xcore.vtc) i(viins)
tran 0.25n 27u
linearize
set wr_singlescale
set wr_vecnames
wrdata conversions.txt v(start) v(valid) v(int_rst) v(in_sel) v(cmp_en) v(en0) v(en1)
+ v(en2) v(en3) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(code8) v(code9) v(ovr) v(zerr) v(xcore.out) v(xcore.vtf) v(xcore.vtc) i(viins)
.endc
.end
