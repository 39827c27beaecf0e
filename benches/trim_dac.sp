trim_dac codes, ratios and steps on stand-in loads
.option method=gear reltol=1e-4

vsupb vddb 0 {vdd}
vsupd vddd 0 {vdd}
xbias iref ibin vcas1 vcas2 vbcas vddb 0 ptat_bias
xldb ibin ibin 0 0 sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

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

xdac iref trim4 trim3 trim2 trim1 trim0 ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n ias1p ias1n ias2p ias2n ias3p ias3n ias4p ias4n ias5p ias5n ix1p ix1n ix2p ix2n ix3p ix3n ix4p ix4n ix5p ix5n vddd 0 trim_dac

* i_a into two-vbe loop nodes
vmia1p ia1p la1p 0
xqa1p la1p la1p ma1p 0 npn13G2 Nx=1 selft=0
xqb1p ma1p ma1p 0 0 npn13G2 Nx=1 selft=0
vmia1n ia1n la1n 0
xqa1n la1n la1n ma1n 0 npn13G2 Nx=1 selft=0
xqb1n ma1n ma1n 0 0 npn13G2 Nx=1 selft=0
vmia2p ia2p la2p 0
xqa2p la2p la2p ma2p 0 npn13G2 Nx=1 selft=0
xqb2p ma2p ma2p 0 0 npn13G2 Nx=1 selft=0
vmia2n ia2n la2n 0
xqa2n la2n la2n ma2n 0 npn13G2 Nx=1 selft=0
xqb2n ma2n ma2n 0 0 npn13G2 Nx=1 selft=0
vmia3p ia3p la3p 0
xqa3p la3p la3p ma3p 0 npn13G2 Nx=1 selft=0
xqb3p ma3p ma3p 0 0 npn13G2 Nx=1 selft=0
vmia3n ia3n la3n 0
xqa3n la3n la3n ma3n 0 npn13G2 Nx=1 selft=0
xqb3n ma3n ma3n 0 0 npn13G2 Nx=1 selft=0
vmia4p ia4p la4p 0
xqa4p la4p la4p ma4p 0 npn13G2 Nx=1 selft=0
xqb4p ma4p ma4p 0 0 npn13G2 Nx=1 selft=0
vmia4n ia4n la4n 0
xqa4n la4n la4n ma4n 0 npn13G2 Nx=1 selft=0
xqb4n ma4n ma4n 0 0 npn13G2 Nx=1 selft=0
vmia5p ia5p la5p 0
xqa5p la5p la5p ma5p 0 npn13G2 Nx=1 selft=0
xqb5p ma5p ma5p 0 0 npn13G2 Nx=1 selft=0
vmia5n ia5n la5n 0
xqa5n la5n la5n ma5n 0 npn13G2 Nx=1 selft=0
xqb5n ma5n ma5n 0 0 npn13G2 Nx=1 selft=0

* i_a sinks on one-vbe input nodes fed by the pickoff stand-in
ifs1p vddd ls1p 120u
xqs1p ls1p ls1p 0 0 npn13G2 Nx=1 selft=0
vmias1p ls1p ias1p 0
ifs1n vddd ls1n 120u
xqs1n ls1n ls1n 0 0 npn13G2 Nx=1 selft=0
vmias1n ls1n ias1n 0
ifs2p vddd ls2p 30u
xqs2p ls2p ls2p 0 0 npn13G2 Nx=1 selft=0
vmias2p ls2p ias2p 0
ifs2n vddd ls2n 30u
xqs2n ls2n ls2n 0 0 npn13G2 Nx=1 selft=0
vmias2n ls2n ias2n 0
ifs3p vddd ls3p 9.4u
xqs3p ls3p ls3p 0 0 npn13G2 Nx=1 selft=0
vmias3p ls3p ias3p 0
ifs3n vddd ls3n 9.4u
xqs3n ls3n ls3n 0 0 npn13G2 Nx=1 selft=0
vmias3n ls3n ias3n 0
ifs4p vddd ls4p 5.8u
xqs4p ls4p ls4p 0 0 npn13G2 Nx=1 selft=0
vmias4p ls4p ias4p 0
ifs4n vddd ls4n 5.8u
xqs4n ls4n ls4n 0 0 npn13G2 Nx=1 selft=0
vmias4n ls4n ias4n 0
ifs5p vddd ls5p 2.9u
xqs5p ls5p ls5p 0 0 npn13G2 Nx=1 selft=0
vmias5p ls5p ias5p 0
ifs5n vddd ls5n 2.9u
xqs5n ls5n ls5n 0 0 npn13G2 Nx=1 selft=0
vmias5n ls5n ias5n 0

* i_x into capacitor nodes
vmix1p ix1p lx1p 0
xqx1p lx1p lx1p 0 0 npn13G2 Nx=1 selft=0
vmix1n ix1n lx1n 0
xqx1n lx1n lx1n 0 0 npn13G2 Nx=1 selft=0
vmix2p ix2p lx2p 0
xqx2p lx2p lx2p 0 0 npn13G2 Nx=1 selft=0
vmix2n ix2n lx2n 0
xqx2n lx2n lx2n 0 0 npn13G2 Nx=1 selft=0
vmix3p ix3p lx3p 0
xqx3p lx3p lx3p 0 0 npn13G2 Nx=1 selft=0
vmix3n ix3n lx3n 0
xqx3n lx3n lx3n 0 0 npn13G2 Nx=1 selft=0
vmix4p ix4p lx4p 0
xqx4p lx4p lx4p 0 0 npn13G2 Nx=1 selft=0
vmix4n ix4n lx4n 0
xqx4n lx4n lx4n 0 0 npn13G2 Nx=1 selft=0
vmix5p ix5p lx5p 0
xqx5p lx5p lx5p 0 0 npn13G2 Nx=1 selft=0
vmix5n ix5n lx5n 0
xqx5n lx5n lx5n 0 0 npn13G2 Nx=1 selft=0

xcw1 iref 0 cparasitic c=50f

.control
save vddd xdac.sum xdac.nm xdac.px vsupd#branch vmia1p#branch vmia1n#branch vmia2p#branch vmia2n#branch vmia3p#branch vmia3n#branch vmia4p#branch vmia4n#branch vmia5p#branch vmia5n#branch vmix1p#branch vmix1n#branch vmix2p#branch vmix2n#branch vmix3p#branch vmix3n#branch vmix4p#branch vmix4n#branch vmix5p#branch vmix5n#branch vmias1p#branch vmias3p#branch vmias3n#branch ia3p ias3p ix3p
op
let vsupply = v(vddd)

* results live in the const plot, every op opens a new plot
setplot const
let vsupply = op1.vsupply
let ia3 = vector(32)
let steps = vector(31)
let code = 0
let k = 0
let monotonic = 1
while code < 32
  let v4 = floor(code / 16)
  let v3 = floor(code / 8) - 2 * floor(code / 16)
  let v2 = floor(code / 4) - 2 * floor(code / 8)
  let v1 = floor(code / 2) - 2 * floor(code / 4)
  let v0 = code - 2 * floor(code / 2)
  let level4 = v4 * vsupply
  alter vtrim4 dc = $&level4
  let level3 = v3 * vsupply
  alter vtrim3 dc = $&level3
  let level2 = v2 * vsupply
  alter vtrim2 dc = $&level2
  let level1 = v1 * vsupply
  alter vtrim1 dc = $&level1
  let level0 = v0 * vsupply
  alter vtrim0 dc = $&level0
  op
  let ia3p_ua = vmia3p#branch * 1e6
  let ias3p_ua = vmias3p#branch * 1e6
  let ix3p_ua = vmix3p#branch * 1e6
  let ia1p_ua = vmia1p#branch * 1e6
  let ratio13 = vmia1p#branch / vmia3p#branch
  let isrc = vmia1p#branch + vmix1p#branch + vmia1n#branch + vmix1n#branch + vmia2p#branch + vmix2p#branch + vmia2n#branch + vmix2n#branch + vmia3p#branch + vmix3p#branch + vmia3n#branch + vmix3n#branch + vmia4p#branch + vmix4p#branch + vmia4n#branch + vmix4n#branch + vmia5p#branch + vmix5p#branch + vmia5n#branch + vmix5n#branch
  * 336.2 ua is the sum of the sink stand-in feeds
  let idd_dac_ua = (-vsupd#branch - isrc) * 1e6 - 336.2
  let ia3[code] = vmia3p#branch
  echo "code $&code"
  print ia3p_ua ias3p_ua ix3p_ua ia1p_ua ratio13 idd_dac_ua
  if code = 14
    let r1 = vmia1p#branch / vmia3p#branch / 12.944
    let r2 = vmia2p#branch / vmia3p#branch / 3.236
    let r4 = vmia4p#branch / vmia3p#branch / 0.618
    let r5 = vmia5p#branch / vmia3p#branch / 0.309
    let err1_pct = 100 * (r1 - 1)
    let err2_pct = 100 * (r2 - 1)
    let err4_pct = 100 * (r4 - 1)
    let err5_pct = 100 * (r5 - 1)
    let sink_match_pct = 100 * (vmias3p#branch / vmia3p#branch - 1)
    let sink1_match_pct = 100 * (vmias1p#branch / vmia1p#branch - 1)
    let ix_ratio_pct = 100 * vmix3p#branch / vmia3p#branch
    print err1_pct err2_pct err4_pct err5_pct sink_match_pct sink1_match_pct ix_ratio_pct
    print v(ia3p) v(ias3p) v(ix3p) v(xdac.sum) v(xdac.nm) v(xdac.px)
  end
  let code = code + 1
end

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
meas tran ia3_before find vmia3p#branch at=1.9u
meas tran ia3_after find vmia3p#branch at=10u
let deviation = abs(vmia3p#branch / ia3_after - 1)
let t_settle = 0
meas tran t_settle when deviation=0.002 cross=last
let settle_us = (t_settle - 2u) * 1e6
let step_15_16_pct = 100 * (ia3_after / ia3_before - 1)
print step_15_16_pct settle_us
.endc
.end
