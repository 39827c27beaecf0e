trim_dac codes, ratios and steps with ptat_bias and the integrator loads
.option method=gear reltol=1e-4

* 32 npn13G2 units, diode connected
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

* integrator k as trim_dac sees it: its input and two-vbe diodes and capacitors, the input fed by the
* previous stage and the capacitor node held by a diode at the output quiescent current
.subckt load iap ian iasp iasn ixp ixn vref params: iin=1u iout=1u
xcore xp xn tp tn cp cn 0 integrator_core
vap iap tp 0
van ian tn 0
vsp xp iasp 0
vsn xn iasn 0
vxp ixp cp 0
vxn ixn cn 0
iinp vref xp {iin}
iinn vref xn {iin}
ioutp vref cp {iout}
ioutn vref cn {iout}
xop cp diodes
xon cn diodes
xwxp xp 0 cparasitic c=25f
xwxn xn 0 cparasitic c=25f
.ends load

vsupb vddb 0 {vdd}
vsupd vddd 0 {vdd}
vref vref 0 {vdd}
.csparam supply={vdd}
xbias iref ibin vcas1 vcas2 vbcas hold vddb 0 ptat_bias
vmiref iref irefd 0
xmibin ibin ibin sibin 0 sg13_hv_nmos w=10u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=15.4e-6 pd=15.4e-6
xribin sibin 0 0 rppd w=0.5u l=57u b=0
xwiref irefd 0 cparasitic c=50f
xwibin ibin 0 cparasitic c=50f

* trim pins through 1k, code 15 then 16 at 2 us for the settling run
vtrim4 tp4 0 dc 0 pwl(0 0 2u 0 2.001u {vdd})
rtrim4 tp4 trim4 1k
vtrim3 tp3 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rtrim3 tp3 trim3 1k
vtrim2 tp2 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rtrim2 tp2 trim2 1k
vtrim1 tp1 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rtrim1 tp1 trim1 1k
vtrim0 tp0 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rtrim0 tp0 trim0 1k

xdac irefd trim4 trim3 trim2 trim1 trim0 ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ias1p ias1n ias2p ias2n ias3p ias3n ias4p ias4n ias5p ias5n ix1p ix1n ix2p ix2n ix3p ix3n ix4p ix4n ix5p ix5n hold vddd 0 trim_dac

* integrators at the input and output quiescent currents of the filter at tt and code 16
xl1 ia1p ia1n ias1p ias1n ix1p ix1n vref load iin=48.5u iout=43.7u
xl2 ia2p ia2n ias2p ias2n ix2p ix2n vref load iin=17.2u iout=15.1u
xl3 ia3p ia3n ias3p ias3n ix3p ix3n vref load iin=9.2u iout=6.1u
xl4 ia4p ia4n ias4p ias4n ix4p ix4n vref load iin=3.8u iout=4.4u
xl5 ia5p ia5n ias5p ias5n ix5p ix5n vref load iin=1.4u iout=2.7u

* wire loads between blocks
xwia1p ia1p 0 cparasitic c=50f
xwia1n ia1n 0 cparasitic c=50f
xwia2p ia2p 0 cparasitic c=50f
xwia2n ia2n 0 cparasitic c=50f
xwia3p ia3p 0 cparasitic c=50f
xwia3n ia3n 0 cparasitic c=50f
xwia4p ia4p 0 cparasitic c=50f
xwia4n ia4n 0 cparasitic c=50f
xwia5p ia5p 0 cparasitic c=50f
xwia5n ia5n 0 cparasitic c=50f
xwix1p ix1p 0 cparasitic c=50f
xwix1n ix1n 0 cparasitic c=50f
xwix2p ix2p 0 cparasitic c=50f
xwix2n ix2n 0 cparasitic c=50f
xwix3p ix3p 0 cparasitic c=50f
xwix3n ix3n 0 cparasitic c=50f
xwix4p ix4p 0 cparasitic c=50f
xwix4n ix4n 0 cparasitic c=50f
xwix5p ix5p 0 cparasitic c=50f
xwix5n ix5n 0 cparasitic c=50f

.control
optran 1 1 1 0 0 0

* i_a of each stage over i_a,3 as b_k s_k / a_k sets it
setplot const
let targets = vector(5)
let targets[0] = 9.7082
let targets[1] = 3.2361
let targets[2] = 1
let targets[3] = 1.2361
let targets[4] = 1.2361
let ia3 = vector(32)
let steps = vector(31)
let code = 0
let monotonic = 1


save all
while code < 32
  let v4 = floor(code / 16)
  let v3 = floor(code / 8) - 2 * floor(code / 16)
  let v2 = floor(code / 4) - 2 * floor(code / 8)
  let v1 = floor(code / 2) - 2 * floor(code / 4)
  let v0 = code - 2 * floor(code / 2)
  foreach bit 4 3 2 1 0
    let level = v{$bit} * supply
    alter vtrim{$bit} dc = $&level
  end
  op
  let ia3p_ua = v.xl3.vap#branch * 1e6
  let ias3p_ua = v.xl3.vsp#branch * 1e6
  let ix3p_ua = v.xl3.vxp#branch * 1e6
  let ia1p_ua = v.xl1.vap#branch * 1e6
  let ratio13 = v.xl1.vap#branch / v.xl3.vap#branch
  let isrc = 0
  foreach stage 1 2 3 4 5
    let isrc = isrc + v.xl{$stage}.vap#branch + v.xl{$stage}.van#branch + v.xl{$stage}.vxp#branch + v.xl{$stage}.vxn#branch
  end
  let idd_dac_ua = (-vsupd#branch - isrc) * 1e6
  let ia3[code] = v.xl3.vap#branch
  echo "code $&code"
  print ia3p_ua ias3p_ua ix3p_ua ia1p_ua ratio13 idd_dac_ua
  if code = 16
    foreach stage 1 2 3 4 5
      let index = $stage - 1
      let err{$stage}_pct = 100 * (v.xl{$stage}.vap#branch / v.xl3.vap#branch / targets[index] - 1)
      let sink{$stage}_match_pct = 100 * (v.xl{$stage}.vsp#branch / v.xl{$stage}.vap#branch - 1)
      let ix{$stage}_ratio_pct = 100 * v.xl{$stage}.vxp#branch / v.xl{$stage}.vap#branch
      let halves{$stage}_err_pct = 100 * (v.xl{$stage}.van#branch / v.xl{$stage}.vap#branch - 1)
    end
    print err1_pct err2_pct err4_pct err5_pct
    print sink1_match_pct sink2_match_pct sink3_match_pct sink4_match_pct sink5_match_pct
    print ix1_ratio_pct ix2_ratio_pct ix3_ratio_pct ix4_ratio_pct ix5_ratio_pct halves1_err_pct
    print v(ia3p) v(ias3p) v(ix3p) v(xdac.sum) v(xdac.nm) v(xdac.px) v(xdac.nd) v(xdac.ns)
  end
  setplot const
  let code = code + 1
end

let k = 0
while k < 31
  let steps[k] = 100 * (ia3[k + 1] / ia3[k] - 1)
  if steps[k] <= 0
    let monotonic = 0
  end
  let k = k + 1
end
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let span_down_pct = 100 * (1 - ia3[0] / ia3[16])
let span_up_pct = 100 * (ia3[31] / ia3[16] - 1)
print step_max_pct step_min_pct span_down_pct span_up_pct monotonic

* code 15 to 16 with 1 ns pin edges
tran 10n 10u 0 20n
meas tran ia3_before find v.xl3.vap#branch at=1.9u
meas tran ia3_after find v.xl3.vap#branch at=10u
let deviation = abs(v.xl3.vap#branch / ia3_after - 1)
let t_settle = 0
meas tran t_settle when deviation=0.002 cross=last
let settle_us = (t_settle - 2u) * 1e6
let step_15_16_pct = 100 * (ia3_after / ia3_before - 1)
print step_15_16_pct settle_us
.endc
.end
