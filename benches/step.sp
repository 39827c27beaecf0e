step response of the low pass
.include filter_fixture.sp

* 50 mV differential step with a 1 ns edge at 1 us
vinp sp 0 dc {vicm} pwl(0 {vicm} 1u {vicm} 1.001u {vicm+0.025})
vinn sn 0 dc {vicm} pwl(0 {vicm} 1u {vicm} 1.001u {vicm-0.025})

.control
optran 1 1 1 0 0 0
option method=gear
save v(lpp) v(lpn) @rloadhpp[i] @cloadhpp[i] @rloadhpn[i] @cloadhpn[i]
tran 1n 6u

* integrator 1 input, four times the hpf pin current of each half
let int1p = -8 * (@rloadhpp[i] + @cloadhpp[i])
let int1n = -8 * (@rloadhpn[i] + @cloadhpn[i])
meas tran int1p_low min int1p
meas tran int1n_low min int1n
let int1_min_p_ua = int1p_low * 1e6
let int1_min_n_ua = int1n_low * 1e6
let int1_min_ua = (int1_min_p_ua + int1_min_n_ua - abs(int1_min_p_ua - int1_min_n_ua)) / 2
print int1_min_p_ua int1_min_n_ua int1_min_ua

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
