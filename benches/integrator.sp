integrator gain and loss at the third stage operating point

.include cells/integrator.sp

.param ia=3.74u icm=6u ix={0.00454*ia}
.param vnorton=0.75

vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}
xdut inp inn outp outn iap ian ixp ixn vcas2 vddcore 0 integrator

* norton inputs, topped up for the current that the 1 meg resistor takes at one vbe
iinp 0 inp dc {icm+vnorton/1meg} ac 1
rinp inp 0 1meg
iinn 0 inn dc {icm+vnorton/1meg} ac 1 180
rinn inn 0 1meg

* loop currents
iiap vdd iap {ia}
iian vdd ian {ia}
isinkp inp 0 {ia}
isinkn inn 0 {ia}
iixp vdd ixp {ix}
iixn vdd ixn {ix}

* cascode bias replica, two vbe and one vgs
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
save all

* third stage currents at 27 c, i_x as a fraction of i_a
let ia_nom = 3.74e-6
let icm_nom = 6e-6
let ix_ratio = 0.00454
foreach tc -40 27 125
  set tag = $tc
  if $tc < 0
    set tag = m40
  end
  option temp=$tc

  * ptat bench currents, as the trim_dac delivers them
  let scale = ($tc + 273.15) / 300.15
  let iat = ia_nom * scale
  let icmt = icm_nom * scale + 0.75e-6
  let ixt = ix_ratio * ia_nom * scale
  alter @iiap[dc] = $&iat
  alter @iian[dc] = $&iat
  alter @isinkp[dc] = $&iat
  alter @isinkn[dc] = $&iat
  alter @iinp[dc] = $&icmt
  alter @iinn[dc] = $&icmt
  alter @iixp[dc] = $&ixt
  alter @iixn[dc] = $&ixt

  op
  let vt2 = v(iap)
  let vce4 = v(xdut.kp) - v(ixp)
  let vce3 = v(outp)
  let iq4 = -i(vcore) * 1e6
  let iout = -(i(vsensep) + i(vsensen)) * 1e6
  let itotal = iq4 + iout + 2e6 * (iat + ixt)
  echo "vtwo_vbe_v_$tag = $&vt2"
  echo "vce_q4_v_$tag = $&vce4"
  echo "vce_q3_v_$tag = $&vce3"
  echo "iq4_ua_$tag = $&iq4"
  echo "iout_ua_$tag = $&iout"
  echo "itotal_ua_$tag = $&itotal"

  ac dec 20 1 1g
  let h = (i(vsensen) - i(vsensep)) / 2
  let hdb = db(h)
  let hph = 180 / pi * cph(h)
  meas ac fu when hdb=0
  meas ac phu find hph when hdb=0
  meas ac phcut find hph at=4.6e6
  let fum = fu / 1e6
  let gdc = hdb[0]
  let loss = real(1 / h[0]) * fu / 1e3
  let excess = phu + 90
  echo "fu_mhz_$tag = $&fum"
  echo "dc_gain_db_$tag = $&gdc"
  echo "loss_khz_$tag = $&loss"
  let excesscut = phcut + 90
  echo "excess_phase_deg_$tag = $&excess"
  echo "excess_phase_4m6_deg_$tag = $&excesscut"
end
.endc

.end
