step response of the low pass
.include filter_fixture.sp

* 50 mV differential step with a 1 ns edge at 1 us
vinp sp 0 dc {vicm} pwl(0 {vicm} 1u {vicm} 1.001u {vicm+0.025})
vinn sn 0 dc {vicm} pwl(0 {vicm} 1u {vicm} 1.001u {vicm-0.025})

.control
* a failed operating point ends the run at once, with no transient fallback
optran 1 1 1 0 0 0
option method=gear
save v(lpp) v(lpn)
tran 1n 6u
let lpfdiff = v(lpn) - v(lpp)
meas tran before avg lpfdiff from=0.5u to=1u
meas tran after avg lpfdiff from=5u to=6u
meas tran highest max lpfdiff from=1u to=6u
meas tran late find lpfdiff at=4u
let lpf_overshoot_pct = (highest - after) / (after - before) * 100
let lpf_error_at_3us_pct = abs(late - after) / abs(after - before) * 100
print lpf_overshoot_pct lpf_error_at_3us_pct
.endc
.end
