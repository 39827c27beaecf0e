pickoff testbench

.option method=gear reltol=1e-4

* 32 npn13G2 units, as in the integrator input diodes and output devices
.subckt units c b
xq0 c b 0 0 npn13G2 Nx=1 selft=0
xq1 c b 0 0 npn13G2 Nx=1 selft=0
xq2 c b 0 0 npn13G2 Nx=1 selft=0
xq3 c b 0 0 npn13G2 Nx=1 selft=0
xq4 c b 0 0 npn13G2 Nx=1 selft=0
xq5 c b 0 0 npn13G2 Nx=1 selft=0
xq6 c b 0 0 npn13G2 Nx=1 selft=0
xq7 c b 0 0 npn13G2 Nx=1 selft=0
xq8 c b 0 0 npn13G2 Nx=1 selft=0
xq9 c b 0 0 npn13G2 Nx=1 selft=0
xq10 c b 0 0 npn13G2 Nx=1 selft=0
xq11 c b 0 0 npn13G2 Nx=1 selft=0
xq12 c b 0 0 npn13G2 Nx=1 selft=0
xq13 c b 0 0 npn13G2 Nx=1 selft=0
xq14 c b 0 0 npn13G2 Nx=1 selft=0
xq15 c b 0 0 npn13G2 Nx=1 selft=0
xq16 c b 0 0 npn13G2 Nx=1 selft=0
xq17 c b 0 0 npn13G2 Nx=1 selft=0
xq18 c b 0 0 npn13G2 Nx=1 selft=0
xq19 c b 0 0 npn13G2 Nx=1 selft=0
xq20 c b 0 0 npn13G2 Nx=1 selft=0
xq21 c b 0 0 npn13G2 Nx=1 selft=0
xq22 c b 0 0 npn13G2 Nx=1 selft=0
xq23 c b 0 0 npn13G2 Nx=1 selft=0
xq24 c b 0 0 npn13G2 Nx=1 selft=0
xq25 c b 0 0 npn13G2 Nx=1 selft=0
xq26 c b 0 0 npn13G2 Nx=1 selft=0
xq27 c b 0 0 npn13G2 Nx=1 selft=0
xq28 c b 0 0 npn13G2 Nx=1 selft=0
xq29 c b 0 0 npn13G2 Nx=1 selft=0
xq30 c b 0 0 npn13G2 Nx=1 selft=0
xq31 c b 0 0 npn13G2 Nx=1 selft=0
.ends units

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

* one stage: an integrator output stand-in drives the pickoff, whose copies leave through sense sources
.subckt stage nextp nextn fbp fbn vcas1 vdd vref params: ratio=1 next=1 unit=1 iq=1u
idrivep vref gp dc {iq} ac 1
idriven vref gn dc {iq}
xgp gp diodes
xgn gn diodes
xop cp gp units
xon cn gn units
vinp cp ip 0
vinn cn in 0
xwip ip 0 cparasitic c=25f
xwin in 0 cparasitic c=25f
xdut ip in xp xn fp fn vcas1 vdd 0 pickoff ratio={ratio} next={next} unit={unit}
vnextp xp nextp 0
vnextn xn nextn 0
vfbp fp fbp 0
vfbn fn fbn 0
.ends stage

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vbias vddb 0 {vdd}
vcm vcm 0 {vocm}

* bias, its current outputs into stand-ins of the trim_dac and input_stage masters
* hold low, as the trim_dac leaves it once its sinks run
xbias iref ibin vcas1 vcas2 vbcas 0 vddb 0 ptat_bias
xmiref iref iref 0 0 sg13_hv_nmos w=24u l=8u ng=40 as=9.6p ad=9.6p ps=80u pd=80u
xmibin ibin ibin sibin 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=15.4e-6 pd=15.4e-6
xribin sibin 0 0 rppd w=0.5u l=57u b=0
xwiref iref 0 cparasitic c=50f
xwibin ibin 0 cparasitic c=50f
xwvcas1 vcas1 0 cparasitic c=50f
xwvcas2 vcas2 0 cparasitic c=50f
xwvbcas vbcas 0 cparasitic c=50f

* stages at the quiescent inputs of the filter at tt, code 16; feedback copies cross to the other half
xs1 in2p in2n sumn sump vcas1 vdd vref stage ratio=3 iq=51.3u
xs2 in3p in3n sumn sump vcas1 vdd vref stage ratio=2 iq=18.3u
xs3 in4p in4n sumn sump vcas1 vdd vref stage ratio=1 next=0.5 iq=7.6u
xs4 in5p in5n sumn sump vcas1 vdd vref stage ratio=1 next=0.25 unit=0.5 iq=5.5u
xs5 lowp lown sumn sump vcas1 vdd vref stage ratio=1 unit=0.5 iq=3.5u

* next integrators' input diodes
xd2p in2p diodes
xd2n in2n diodes
xd3p in3p diodes
xd3n in3n diodes
xd4p in4p diodes
xd4n in4n diodes
xd5p in5p diodes
xd5n in5n diodes

* output mirror after stage 5, into the converter load
xlowpass lowp lown lpp lpn 0 output_mirror
rlpp lpp vcm 4k noisy=0
clpp lpp vcm 1p
rlpn lpn vcm 4k noisy=0
clpn lpn vcm 1p

* summing node, integrator 1 input diodes and the hpf replica
* the input stage's fold output less its sink adds 5.7 ua, which sets the filter's 48.5 ua in the diodes
xd1p sump diodes
xd1n sumn diodes
isump vref sump 5.7u
isumn vref sumn 5.7u
xhighpass sump sumn hpp hpn vbcas 0 hpf_output
rhpp hpp vcm 4k noisy=0
chpp hpp vcm 1p
rhpn hpn vcm 4k noisy=0
chpn hpn vcm 1p

* wire loads between blocks
xwsump sump 0 cparasitic c=25f
xwsumn sumn 0 cparasitic c=25f
xwin2p in2p 0 cparasitic c=25f
xwin2n in2n 0 cparasitic c=25f
xwin3p in3p 0 cparasitic c=25f
xwin3n in3n 0 cparasitic c=25f
xwin4p in4p 0 cparasitic c=25f
xwin4n in4n 0 cparasitic c=25f
xwin5p in5p 0 cparasitic c=25f
xwin5n in5n 0 cparasitic c=25f
xwlowp lowp 0 cparasitic c=25f
xwlown lown 0 cparasitic c=25f

.control
optran 1 1 1 0 0 0

* stage ratios, and the quiescent and full-scale peak inputs of the filter at tt and code 16
let ratios = vector(5)
let ratios[0] = 3
let ratios[1] = 2
let ratios[2] = 1
let ratios[3] = 1
let ratios[4] = 1
let nexts = vector(5)
let nexts[0] = 1
let nexts[1] = 1
let nexts[2] = 0.5
let nexts[3] = 0.25
let nexts[4] = 1

let quiescent = vector(5)
let quiescent[0] = 51.3u
let quiescent[1] = 18.3u
let quiescent[2] = 7.6u
let quiescent[3] = 5.5u
let quiescent[4] = 3.5u
let peaks_1m = vector(5)
let peaks_1m[0] = 80.7u
let peaks_1m[1] = 27.7u
let peaks_1m[2] = 19.5u
let peaks_1m[3] = 45.3u
let peaks_1m[4] = 61.1u
let peaks_46m = vector(5)
let peaks_46m[0] = 341.5u
let peaks_46m[1] = 292.7u
let peaks_46m[2] = 150.6u
let peaks_46m[3] = 97.9u
let peaks_46m[4] = 35.8u

save all
op

let idd_inputs_ua = 0
let idd_copies_ua = 0
foreach stage 1 2 3 4 5
  let k = $stage - 1
  let ratio = ratios[k]
  let share = nexts[k]
  let iin = -v.xs{$stage}.vinp#branch
  let inext = v.xs{$stage}.vnextp#branch
  let ifb = v.xs{$stage}.vfbp#branch
  let iq{$stage}_ua = iin * 1e6
  let next{$stage}_err_pct = 100 * (ratio / share * inext / iin - 1)
  let fb{$stage}_err_pct = 100 * (ratio * ifb / iin - 1)
  let halves{$stage}_err_pct = 100 * (v.xs{$stage}.vnextn#branch / inext - 1)
  let vin{$stage}_q = v(xs{$stage}.ip)
  let copies{$stage}_ua = 1e6 * (inext + ifb + v.xs{$stage}.vnextn#branch + v.xs{$stage}.vfbn#branch)
  let idd_inputs_ua = idd_inputs_ua + 1e6 * (iin - v.xs{$stage}.vinn#branch)
  let idd_copies_ua = idd_copies_ua + copies{$stage}_ua
  print iq{$stage}_ua next{$stage}_err_pct fb{$stage}_err_pct halves{$stage}_err_pct vin{$stage}_q copies{$stage}_ua
end
let vbp_drop = v(vdd) - v(xs5.xdut.vbp)
let vsd5_q = v(vdd) - v(xs5.xdut.ap)
let vbp_branches_ua = -vdd#branch * 1e6 - idd_inputs_ua - idd_copies_ua
print idd_copies_ua vbp_branches_ua vbp_drop vsd5_q

* mirror pole from the phase of the next copy at 4.6 mhz
ac lin 5 1.15Meg 5.75Meg
foreach stage 1 2 3 4 5
  let tf = -v.xs{$stage}.vnextp#branch / v.xs{$stage}.vinp#branch
  let phase{$stage}_46_deg = 180 / pi * cph(tf)[3]
  let pole{$stage}_mhz = 4.6 / tan(-pi / 180 * phase{$stage}_46_deg)
  print phase{$stage}_46_deg pole{$stage}_mhz
end

* diode overdrive over the model threshold at the full-scale peaks, 1 mhz then 4.6 mhz
setplot const
foreach tone 1m 46m
  foreach stage 1 2 3 4 5
    let k = $stage - 1
    let drive = peaks_{$tone}[k]
    alter i.xs{$stage}.idrivep dc = $&drive
  end
  op
  foreach stage 1 2 3 4 5
    let ipk{$stage}_{$tone}_ua = -v.xs{$stage}.vinp#branch * 1e6
    let vsg{$stage}_{$tone} = v(vdd) - v(xs{$stage}.xdut.dp)
    let vsd{$stage}_{$tone} = v(vdd) - v(xs{$stage}.xdut.ap)
    let vin{$stage}_{$tone} = v(xs{$stage}.ip)
    let vcb{$stage}_{$tone} = v(xs{$stage}.ip) - v(xs{$stage}.gp)
    let ov{$stage}_{$tone} = vsg{$stage}_{$tone} - @n.xs{$stage}.xdut.xmdp.nsg13_hv_pmos[vth]
    print ipk{$stage}_{$tone}_ua vsg{$stage}_{$tone} vin{$stage}_{$tone} ov{$stage}_{$tone} vcb{$stage}_{$tone} vsd{$stage}_{$tone}
  end
  setplot const
end

* copy error against supply at the corner's process and temperature
setplot const
foreach stage 1 2 3 4 5
  let k = $stage - 1
  let drive = quiescent[k]
  alter i.xs{$stage}.idrivep dc = $&drive
end
let level = 3.0
foreach supply 3v0 3v6
  alter vdd dc = $&level
  alter vref dc = $&level
  alter vbias dc = $&level
  op
  foreach stage 1 2 3 4 5
    let k = $stage - 1
    let next{$stage}_err_{$supply}_pct = 100 * (ratios[k] / nexts[k] * v.xs{$stage}.vnextp#branch / -v.xs{$stage}.vinp#branch - 1)
  end
  print next1_err_{$supply}_pct next2_err_{$supply}_pct next3_err_{$supply}_pct next4_err_{$supply}_pct next5_err_{$supply}_pct
  setplot const
  let level = level + 0.6
end
.endc
.end
