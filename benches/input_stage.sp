input stage testbench
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* pins through 50 ohm
vsp sigp 0 dc {vicm} sin({vicm} 0.05 1e6) ac 0.5
vsn sign 0 dc {vicm} sin({vicm} -0.05 1e6) ac -0.5
rsp sigp inp 50
rsn sign inn 50

ibias vref ibias 10u

xin inp inn outp outn ibias vdd 0 input_stage
vmp outp sump 0
vmn outn sumn 0
xcwp sump 0 cparasitic c=25f
xcwn sumn 0 cparasitic c=25f

* integrator 1 input diodes, 32 units per half
xdp0 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp1 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp2 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp3 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp4 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp5 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp6 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp7 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp8 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp9 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp10 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp11 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp12 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp13 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp14 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp15 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp16 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp17 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp18 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp19 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp20 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp21 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp22 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp23 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp24 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp25 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp26 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp27 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp28 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp29 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp30 sump sump 0 0 npn13G2 Nx=1 selft=0
xdp31 sump sump 0 0 npn13G2 Nx=1 selft=0
xdn0 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn1 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn2 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn3 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn4 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn5 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn6 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn7 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn8 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn9 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn10 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn11 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn12 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn13 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn14 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn15 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn16 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn17 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn18 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn19 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn20 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn21 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn22 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn23 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn24 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn25 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn26 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn27 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn28 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn29 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn30 sumn sumn 0 0 npn13G2 Nx=1 selft=0
xdn31 sumn sumn 0 0 npn13G2 Nx=1 selft=0

* feedback copies arriving at the summing node
ifbp vref sump 27.75u
ifbn vref sumn 27.75u

* overload copy, 1 v differential for 1 us
vop sigop 0 pulse({vicm} {vicm+0.5} 2u 1n 1n 1u 10u)
von sigon 0 pulse({vicm} {vicm-0.5} 2u 1n 1n 1u 10u)
rop sigop oinp 50
ron sigon oinn 50
iobias vref obias 10u
vddo vddo 0 {vdd}
xov oinp oinn ooutp ooutn obias vddo 0 input_stage
vomp ooutp osump 0
vomn ooutn osumn 0
xcwop osump 0 cparasitic c=25f
xcwon osumn 0 cparasitic c=25f
xdop0 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop1 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop2 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop3 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop4 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop5 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop6 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop7 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop8 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop9 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop10 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop11 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop12 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop13 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop14 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop15 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop16 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop17 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop18 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop19 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop20 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop21 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop22 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop23 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop24 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop25 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop26 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop27 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop28 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop29 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop30 osump osump 0 0 npn13G2 Nx=1 selft=0
xdop31 osump osump 0 0 npn13G2 Nx=1 selft=0
xdon0 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon1 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon2 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon3 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon4 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon5 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon6 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon7 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon8 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon9 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon10 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon11 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon12 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon13 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon14 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon15 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon16 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon17 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon18 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon19 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon20 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon21 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon22 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon23 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon24 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon25 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon26 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon27 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon28 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon29 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon30 osumn osumn 0 0 npn13G2 Nx=1 selft=0
xdon31 osumn osumn 0 0 npn13G2 Nx=1 selft=0
iofbp vref osump 27.75u
iofbn vref osumn 27.75u

* differential test current for the summing-node impedance
itest sump sumn dc 0 ac 0

.control
save i(vmp) i(vmn) i(vomp) i(vomn) i(vdd) v(vdd) v(sump) v(sumn) v(xin.cp) v(xin.cn) v(xin.ep) v(xin.en) v(xin.tail) v(xin.vcas) v(xin.dp) v(inp) v(inn)
op
let icm = (i(vmp)+i(vmn))/2
let idd = -i(vdd)
let vce_p = v(xin.cp)-v(xin.ep)
let vtail = v(xin.tail)
let vsum = v(sump)
let vcas = v(xin.vcas)
let vfold = v(vdd)-v(xin.dp)
let out_cm_ua = icm*1e6
let idd_ua = idd*1e6
print out_cm_ua idd_ua vce_p vtail vsum vcas vfold

ac lin 3 100k 4.6Meg 9.2Meg
let gm = (i(vmp)-i(vmn))
let gm_uav = abs(gm[0])*1e6
let gm_phase_46_deg = 180/pi*cph(gm)[1]
print gm_uav gm_phase_46_deg

tran 0.5n 6u 1u
linearize i(vomp) i(vomn) i(vmp) i(vmn) v(xin.cp) v(xin.cn) v(xin.ep) v(xin.en) v(inp)
let id = i(vmp)-i(vmn)
let wt = 2*pi*1e6*time
let a1 = 2*mean(id*sin(wt))
let b1 = 2*mean(id*cos(wt))
let a3 = 2*mean(id*sin(3*wt))
let b3 = 2*mean(id*cos(3*wt))
let h1 = sqrt(a1^2+b1^2)
let h3 = sqrt(a3^2+b3^2)
let hd3 = 20*log10(h3/h1)
let vcp = v(xin.cp)-v(xin.ep)
let vcn = v(xin.cn)-v(xin.en)
let vce_min_p = vecmin(vcp)
let vce_min_n = vecmin(vcn)
let vce_max_p = vecmax(vcp)
let vce_max_n = vecmax(vcn)
let swing_pk_ua = h1*1e6/2
print swing_pk_ua hd3 vce_min_p vce_min_n vce_max_p vce_max_n
let iod = (i(vomp)-i(vomn))*1e6
meas tran od_base avg iod from=1.5u to=1.95u
meas tran od_overload avg iod from=2.5u to=2.95u
meas tran od_after_05us avg iod from=3.45u to=3.55u
meas tran od_after_2us avg iod from=4.9u to=5u
let recovery_error_05us_ua = od_after_05us - od_base
let recovery_error_2us_ua = od_after_2us - od_base
print od_overload recovery_error_05us_ua recovery_error_2us_ua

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
let zsum = abs(v(sump)-v(sumn))
* the test current drives both halves, so a half carries sqrt(2) times the referred figure
let in_half = sqrt(2)*$onoise_1m/zsum
let in_diode = sqrt(2*1.602e-19*46e-6)
let noise_half_pa = 1e12*sqrt(in_half^2-in_diode^2)
let noise_diff_pa = sqrt(2)*noise_half_pa
print noise_half_pa noise_diff_pa
.endc
.end
