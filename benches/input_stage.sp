input stage testbench
.option method=gear reltol=1e-4

* integrator 1 input diodes, 32 units per half
.subckt diodes a
xq0 a a 0 0 npn13G2 Nx=1 selft=0
xq1 a a 0 0 npn13G2 Nx=1 selft=0
xq2 a a 0 0 npn13G2 Nx=1 selft=0
xq3 a a 0 0 npn13G2 Nx=1 selft=0
xq4 a a 0 0 npn13G2 Nx=1 selft=0
xq5 a a 0 0 npn13G2 Nx=1 selft=0
xq6 a a 0 0 npn13G2 Nx=1 selft=0
xq7 a a 0 0 npn13G2 Nx=1 selft=0
xq8 a a 0 0 npn13G2 Nx=1 selft=0
xq9 a a 0 0 npn13G2 Nx=1 selft=0
xq10 a a 0 0 npn13G2 Nx=1 selft=0
xq11 a a 0 0 npn13G2 Nx=1 selft=0
xq12 a a 0 0 npn13G2 Nx=1 selft=0
xq13 a a 0 0 npn13G2 Nx=1 selft=0
xq14 a a 0 0 npn13G2 Nx=1 selft=0
xq15 a a 0 0 npn13G2 Nx=1 selft=0
xq16 a a 0 0 npn13G2 Nx=1 selft=0
xq17 a a 0 0 npn13G2 Nx=1 selft=0
xq18 a a 0 0 npn13G2 Nx=1 selft=0
xq19 a a 0 0 npn13G2 Nx=1 selft=0
xq20 a a 0 0 npn13G2 Nx=1 selft=0
xq21 a a 0 0 npn13G2 Nx=1 selft=0
xq22 a a 0 0 npn13G2 Nx=1 selft=0
xq23 a a 0 0 npn13G2 Nx=1 selft=0
xq24 a a 0 0 npn13G2 Nx=1 selft=0
xq25 a a 0 0 npn13G2 Nx=1 selft=0
xq26 a a 0 0 npn13G2 Nx=1 selft=0
xq27 a a 0 0 npn13G2 Nx=1 selft=0
xq28 a a 0 0 npn13G2 Nx=1 selft=0
xq29 a a 0 0 npn13G2 Nx=1 selft=0
xq30 a a 0 0 npn13G2 Nx=1 selft=0
xq31 a a 0 0 npn13G2 Nx=1 selft=0
.ends diodes

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vbias vddb 0 {vdd}
vcm vcm 0 {vocm}
.csparam vicm={vicm}

* pins through 50 ohm, the overload pulse in series and off until its own run
vsp sp 0 dc {vicm} sin({vicm} 0.05 1e6) ac 0.5
vsn sn 0 dc {vicm} sin({vicm} -0.05 1e6) ac -0.5
vop sigp sp dc 0 pulse(0 0 2u 1n 1n 1u 10u)
von sign sn dc 0 pulse(0 0 2u 1n 1n 1u 10u)
rsp sigp inp 50
rsn sign inn 50

* bias from ptat_bias as in the filter, iref into a stand-in of the trim_dac master
* hold low, as the trim_dac leaves it once its sinks run
xbias iref ibin vcas1 vcas2 vbcas 0 vddb 0 ptat_bias
xmiref iref iref 0 0 sg13_hv_nmos w=24u l=8u ng=40 as=9.6p ad=9.6p ps=80u pd=80u
vmbias ibin ibias 0
xwiref iref 0 cparasitic c=50f
xwibin ibin 0 cparasitic c=50f
xwvbcas vbcas 0 cparasitic c=50f

xin inp inn outp outn ibias vdd 0 input_stage

* summing node as the filter loads it, the feedback copies as a dc source
vmp outp sump 0
vmn outn sumn 0
xdp sump diodes
xdn sumn diodes
ifbp vref sump 42.8u
ifbn vref sumn 42.8u
xhighpass sump sumn hpp hpn vbcas 0 hpf_output
rhpp hpp vcm 4k noisy=0
chpp hpp vcm 1p
rhpn hpn vcm 4k noisy=0
chpn hpn vcm 1p
xcwp sump 0 cparasitic c=25f
xcwn sumn 0 cparasitic c=25f

* differential test current for the summing-node impedance
itest sump sumn dc 0 ac 0

.control
optran 1 1 1 0 0 0

* feedback copies at the quiescent sum of the filter at tt and code 16, 4.27 times ibin, so that they
* follow the ptat bias over the corners as the pickoff outputs do
op
let fb = 4.27 * vmbias#branch
set fb = $&fb
alter ifbp dc = $fb
alter ifbn dc = $fb

save all
op
let icm = (vmp#branch + vmn#branch) / 2
let out_cm_ua = icm * 1e6
let fb_ua = $fb * 1e6
let diode_ua = out_cm_ua + fb_ua
set diode = $&diode_ua
let ibias_ua = vmbias#branch * 1e6
let idd_ua = -vdd#branch * 1e6
let vce_p = v(xin.cp) - v(xin.ep)
let vtail = v(xin.tail)
let vsum = v(sump)
let vcas = v(xin.vcas)
let vfold = v(vdd) - v(xin.dp)
print out_cm_ua fb_ua diode_ua ibias_ua idd_ua vce_p vtail vsum vcas vfold

ac lin 3 100k 4.6Meg 9.2Meg
let gm = vmp#branch - vmn#branch
let gm_uav = abs(gm[0]) * 1e6
let gm_phase_46_deg = 180 / pi * cph(gm)[1]
print gm_uav gm_phase_46_deg

* 1 mhz, 200 mvpp
tran 0.5n 6u 1u
linearize vmp#branch vmn#branch v(xin.cp) v(xin.cn) v(xin.ep) v(xin.en) v(sump)
let id = vmp#branch - vmn#branch
let wt = 2 * pi * 1e6 * time
let a1 = 2 * mean(id * sin(wt))
let b1 = 2 * mean(id * cos(wt))
let a3 = 2 * mean(id * sin(3 * wt))
let b3 = 2 * mean(id * cos(3 * wt))
let h1 = sqrt(a1^2 + b1^2)
let h3 = sqrt(a3^2 + b3^2)
let hd3 = 20 * log10(h3 / h1)
let vcp = v(xin.cp) - v(xin.ep)
let vcn = v(xin.cn) - v(xin.en)
let vce_min_p = vecmin(vcp)
let vce_min_n = vecmin(vcn)
let vce_max_p = vecmax(vcp)
let vce_max_n = vecmax(vcn)
let swing_pk_ua = h1 * 1e6 / 2
let diode_min_ua = (vecmin(vmp#branch) + $fb) * 1e6
let vsum_swing_mv = (vecmax(v(sump)) - vecmin(v(sump))) * 1e3
print swing_pk_ua hd3 vce_min_p vce_min_n vce_max_p vce_max_n diode_min_ua vsum_swing_mv

* overload, 1 v differential for 1 us from 2 us
alter @vsp[sin] = [ $&vicm 0 1e6 ]
alter @vsn[sin] = [ $&vicm 0 1e6 ]
alter @vop[pulse] = [ 0 0.5 2u 1n 1n 1u 10u ]
alter @von[pulse] = [ 0 -0.5 2u 1n 1n 1u 10u ]
tran 0.5n 5u 1u
let iod = (vmp#branch - vmn#branch) * 1e6
meas tran od_base avg iod from=1.5u to=1.95u
meas tran od_overload avg iod from=2.5u to=2.95u
meas tran od_after_05us avg iod from=3.45u to=3.55u
meas tran od_after_2us avg iod from=4.9u to=5u
let recovery_error_05us_ua = od_after_05us - od_base
let recovery_error_2us_ua = od_after_2us - od_base
print od_overload recovery_error_05us_ua recovery_error_2us_ua
alter @vop[pulse] = [ 0 0 2u 1n 1n 1u 10u ]
alter @von[pulse] = [ 0 0 2u 1n 1n 1u 10u ]

* noise referred to the summing nodes, load diode shot noise removed
delete all
noise v(sump,sumn) vsp dec 10 100k 10Meg

setplot previous
let onoise_1m = onoise_spectrum[10]
set onoise_1m = $&onoise_1m
save v(sump) v(sumn)
alter vsp ac = 0
alter vsn ac = 0
alter itest ac = 1
ac lin 1 1Meg 1Meg
let zsum = abs(v(sump) - v(sumn))
* the test current drives both halves, so a half carries sqrt(2) times the referred figure
let in_half = sqrt(2) * $onoise_1m / zsum
let in_diode = sqrt(2 * 1.602e-19 * $diode * 1e-6)
let noise_half_pa = 1e12 * sqrt(in_half^2 - in_diode^2)
let noise_diff_pa = sqrt(2) * noise_half_pa
print noise_half_pa noise_diff_pa
.endc
.end
