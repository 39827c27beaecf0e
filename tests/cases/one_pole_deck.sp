gain of the one-pole stand-in at dc and at its pole, 5.52 MHz x 52 / 50 at code 16
.include filter_fixture.sp

* a source comment stays out of the sources
vinp sp 0 dc {vicm} ac 0.5
vinn sn 0 dc {vicm} ac 0.5 180

.control
optran 1 1 1 0 0 0
ac lin 3 1k 5.7408meg
let gain = mag(v(lpp))
let dc_gain = gain[0]
let pole_drop_db = db(gain[0] / gain[2])
print dc_gain pole_drop_db
wrdata drop.txt gain
.endc
.end
