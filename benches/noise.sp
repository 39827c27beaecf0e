dynamic range, an estimate from .noise
.include filter_fixture.sp

vinp sp 0 dc {vicm} ac 0.5
vinn sn 0 dc {vicm} ac 0.5 180

.control
* a failed operating point ends the run at once, with no transient fallback
optran 1 1 1 0 0 0
ac lin 3 1meg 1.1meg
let gain = mag(v(lpp) - v(lpn))
let signal = gain[0] * 0.1 / sqrt(2)
set signal_rms = "$&signal"

noise v(lpp,lpn) vinp dec 20 10k 4.6meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let signal_ua = $signal_rms / 4k * 1e6
let noise_na = onoise_total / 4k * 1e9
let dr_db = 20 * log10($signal_rms / onoise_total)
print signal_ua noise_na dr_db
.endc
.end
