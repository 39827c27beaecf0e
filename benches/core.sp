unity-gain frequency of one integrator on the integrator core

.include cells/integrator.sp

* i_a gives 4.6 mhz on an ideal 5 pf at the corner's temperature, and i_x and the input
* common mode keep their third-stage ratios to it
.param fcut=4.6e6 cint=5p boltzmann=1.380649e-23 charge=1.602176634e-19
.param icm_ratio=1.604 ix_ratio=0.00454
.param vnorton=0.75

vsupply vdd 0 {vdd}
vcore vddcore 0 {vdd}
xdut inp inn outp outn iap ian ixp ixn vcas2 vddcore 0 integrator

* thermal voltage of the corner
bvt vt 0 v = {boltzmann / charge} * (temper + 273.15)

* norton inputs, topped up for the current that the 1 meg resistor takes at one vbe
biinp 0 inp i = {2 * pi * fcut * cint * icm_ratio} * v(vt) + {vnorton / 1meg}
iacp 0 inp dc 0 ac 1
rinp inp 0 1meg
biinn 0 inn i = {2 * pi * fcut * cint * icm_ratio} * v(vt) + {vnorton / 1meg}
iacn 0 inn dc 0 ac 1 180
rinn inn 0 1meg

* loop currents
biiap vdd iap i = {2 * pi * fcut * cint} * v(vt)
biian vdd ian i = {2 * pi * fcut * cint} * v(vt)
bisinkp inp 0 i = {2 * pi * fcut * cint} * v(vt)
bisinkn inn 0 i = {2 * pi * fcut * cint} * v(vt)
biixp vdd ixp i = {2 * pi * fcut * cint * ix_ratio} * v(vt)
biixn vdd ixn i = {2 * pi * fcut * cint * ix_ratio} * v(vt)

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
op

* a lost operating point ends the run here, before any figure is printed
let vtwo = v(iap)
if vtwo < 0.6 or vtwo > 2.0
  echo "error: no operating point, two-vbe node at $&vtwo V"
  quit 1
end
let ia_ua = 2 * pi * 4.6e6 * 5e-12 * v(vt) * 1e6
echo "ia_ua = $&ia_ua"
echo "two_vbe_v = $&vtwo"

ac dec 40 100k 100meg
let h = (i(vsensen) - i(vsensep)) / 2
let hdb = db(h)
meas ac fu when hdb=0
meas ac phase_at_fu find vp(h) when hdb=0
let unity_gain_mhz = fu / 1e6
let excess_phase_deg = 180 / pi * phase_at_fu + 90
echo "unity_gain_mhz = $&unity_gain_mhz"
echo "excess_phase_deg = $&excess_phase_deg"
.endc

.end
