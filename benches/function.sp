two-tone separation of the whole filter
.include filter_fixture.sp

* 460 kHz and 18.4 MHz, 100 mVpp differential each
vinpa sp spa sin(0 25m 460k)
vinpb spa 0 dc {vicm} sin({vicm} 25m 18.4meg)
vinna sn sna sin(0 -25m 460k)
vinnb sna 0 dc {vicm} sin({vicm} -25m 18.4meg)

.control
* a failed operating point ends the run at once, with no transient fallback
optran 1 1 1 0 0 0
set wr_singlescale
option method=gear
save v(lpp) v(lpn)
* the step puts exactly 4000 samples on two periods of 460 khz
tran 1.0869565n 9.3478261u 5u
let lpfdiff = v(lpp) - v(lpn)
linearize lpfdiff
wrdata twotone.txt lpfdiff
.endc
.end
