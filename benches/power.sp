* power: supply power of a full-scale conversion

* starts at the settled references, so START needs no power-up wait
.param tstart=0.4u vdd_start={vdd}
.ic v(xcore.vcmr)={0.65*vdd} v(xcore.vtf)={0.65*vdd+12.7m} v(xcore.vtc)={0.65*vdd-33.2m}
.include include/converter.inc
IIN   vnom iins 5u

.control
save v(valid) i(vsup) v(vdd) v(count)
stop when v(count) > 0.75
* steps of at most 0.1 ns: with steps up to 0.25 ns a comparator latch's
* Newton solve still ran away in a fullscale run at ss_cold (design notes 1.10)
tran 0.25n 12.5u 0 0.1n
meas tran tvalid when v(count)=0.1 rise=1
let supply_power = -v(vdd)*i(vsup)
meas tran analog_w avg supply_power from=0.5u to=$&tvalid
let analog_uw = analog_w*1e6
print analog_uw
.endc
.end
