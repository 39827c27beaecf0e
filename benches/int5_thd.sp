integrator distortion at the fifth stage operating point, full scale at 1 mhz

.include cells/integrator.sp

.param ia=1.16u icm=3.3u ix={0.00629*ia}
.param amplitude=28.8u freq=1meg
.param vnorton=0.75

vsupply vdd 0 {vdd}
xdut inp inn outp outn iap ian ixp ixn vcas2 vdd 0 integrator

* class-ab input as the fourth stage pickoff delivers it, product of the halves held at icm squared
* the cosine is switched on over 1 ns from a zero input, so the integrated output starts without a dc offset
* bias currents are ptat like the trim_dac outputs, the signal amplitude is not
bdp 0 inp i = sqrt(v(cm)*v(cm) + 0.25*v(drive)*v(drive)) + 0.5*v(drive) + {vnorton}/1meg
bdn 0 inn i = sqrt(v(cm)*v(cm) + 0.25*v(drive)*v(drive)) - 0.5*v(drive) + {vnorton}/1meg
bdrive drive 0 v = {amplitude} * cos(2*pi*{freq}*time) * min(time/1n, 1)
bcm cm 0 v = {icm} * (temper + 273.15) / 300.15
bptat ptat 0 v = (temper + 273.15) / 300.15
rinp inp 0 1meg
rinn inn 0 1meg

* loop currents
biap vdd iap i = {ia} * v(ptat)
bian vdd ian i = {ia} * v(ptat)
bsinkp inp 0 i = {ia} * v(ptat)
bsinkn inn 0 i = {ia} * v(ptat)
bixp vdd ixp i = {ix} * v(ptat)
bixn vdd ixn i = {ix} * v(ptat)

* cascode bias replica
ibias vdd vcas2 2u
xmrep vcas2 vcas2 rep2 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xqrep2 rep2 rep2 rep1 0 npn13G2 Nx=1 selft=0
xqrep1 rep1 rep1 0 0 npn13G2 Nx=1 selft=0
xwcas vcas2 0 cparasitic c=50f

* pickoff stand-in
vcascode vcas1 0 1.8
vsensep outp sp 0
vsensen outn sn 0
xmcp dp vcas1 sp 0 sg13_hv_nmos w=20u l=0.5u ng=4 as=3.8p ad=3.8p ps=25.7u pd=25.7u
xmcn dn vcas1 sn 0 sg13_hv_nmos w=20u l=0.5u ng=4 as=3.8p ad=3.8p ps=25.7u pd=25.7u
xmdp dp dp vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=3.8p ad=3.8p ps=25.7u pd=25.7u
xmdn dn dn vdd vdd sg13_hv_pmos w=20u l=1u ng=4 as=3.8p ad=3.8p ps=25.7u pd=25.7u

* wire loads between blocks
xwinp inp 0 cparasitic c=25f
xwinn inn 0 cparasitic c=25f
xwoutp outp 0 cparasitic c=25f
xwoutn outn 0 cparasitic c=25f

.control
save vsensep#branch vsensen#branch xdut.kp xdut.kn ixp ixn outp outn
option method=gear reltol=1e-4
tran 1n 6u 3u 1n

* three whole periods from 3 us
let iout = i(vsensen) - i(vsensep)
fourier 1meg iout
linearize iout
let omega = 2 * pi * 1e6
let a1 = mean(iout * cos(omega * time))
let b1 = mean(iout * sin(omega * time))
let fundamental = 2 * sqrt(a1 * a1 + b1 * b1)
let harmonics = 0
foreach k 2 3 4 5 6 7 8 9
  let ak = mean(iout * cos($k * omega * time))
  let bk = mean(iout * sin($k * omega * time))
  let harmonics = harmonics + 4 * (ak * ak + bk * bk)
end
let thd = 20 * log10(sqrt(harmonics) / fundamental)
let peak = fundamental * 1e6
echo "iout_peak_ua = $&peak"
echo "thd_db = $&thd"

setplot tran1
let vce4p = vecmax(v(xdut.kp) - v(ixp))
let vce4n = vecmax(v(xdut.kn) - v(ixn))
let vce4 = (vce4p + vce4n + abs(vce4p - vce4n)) / 2
let vmin4p = vecmin(v(xdut.kp) - v(ixp))
let vmin4n = vecmin(v(xdut.kn) - v(ixn))
let vce4min = (vmin4p + vmin4n - abs(vmin4p - vmin4n)) / 2
let vce3p = vecmax(v(outp))
let vce3n = vecmax(v(outn))
let vce3 = (vce3p + vce3n + abs(vce3p - vce3n)) / 2
echo "vce_q4_max_v = $&vce4"
echo "vce_q4_min_v = $&vce4min"
echo "vce_q3_max_v = $&vce3"
.endc

.end
