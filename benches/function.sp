two-tone separation of the whole filter
.include filter_fixture.sp

* 460 kHz and 18.4 MHz, 100 mVpp differential each
vinpa sp spa sin(0 25m 460k)
vinpb spa 0 dc {vicm} sin({vicm} 25m 18.4meg)
vinna sn sna sin(0 -25m 460k)
vinnb sna 0 dc {vicm} sin({vicm} -25m 18.4meg)

.control
optran 1 1 1 0 0 0
set wr_singlescale
option method=gear
save v(lpp) v(lpn) @rloadhpp[i] @cloadhpp[i] @rloadhpn[i] @cloadhpn[i]
* the step puts exactly 4000 samples on the last two periods of 460 khz
tran 1.0869565n 9.3478261u

* integrator 1 input, four times the hpf pin current of each half
let int1p = -8 * (@rloadhpp[i] + @cloadhpp[i])
let int1n = -8 * (@rloadhpn[i] + @cloadhpn[i])
meas tran int1p_low min int1p
meas tran int1n_low min int1n
let int1_min_p_ua = int1p_low * 1e6
let int1_min_n_ua = int1n_low * 1e6
let int1_min_ua = (int1_min_p_ua + int1_min_n_ua - abs(int1_min_p_ua - int1_min_n_ua)) / 2
print int1_min_p_ua int1_min_n_ua int1_min_ua

let lpfdiff = v(lpp) - v(lpn)
linearize lpfdiff
wrdata twotone.txt lpfdiff
.endc
.end
