integrator input noise at the first stage operating point

.include cells/integrator.sp

* integrator 1 in the filter at tt and code 16: i_a 39.4 ua, 48.5 ua in the input diodes, i_x 0.136% of i_a
.param ia=39.4u icm=48.5u ix={0.00136*ia}
.param vnorton=0.68
.csparam ia={ia} icm={icm}

vsupply vdd 0 {vdd}
xdut inp inn outp outn iap ian ixp ixn vcas2 vdd 0 integrator lead=5

* norton inputs and one floating source for the differential drive
iinp 0 inp {icm+vnorton/1meg}
rinp inp 0 1meg
iinn 0 inn {icm+vnorton/1meg}
rinn inn 0 1meg
idiff inn inp dc 0 ac 1

* loop currents
iiap vdd iap {ia}
iian vdd ian {ia}
isinkp inp 0 {ia}
isinkn inn 0 {ia}
iixp vdd ixp {ix}
iixn vdd ixn {ix}

* cascode bias replica
ibias vdd vcas2 2u
xmrep vcas2 vcas2 rep2 0 sg13_hv_nmos w=1u l=2u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xqrep2 rep2 rep2 rep1 0 npn13G2 Nx=1 selft=0
xqrep1 rep1 rep1 0 0 npn13G2 Nx=1 selft=0
xwcas vcas2 0 cparasitic c=50f

* pickoff stand-in
vcascode vcas1 0 1.85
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
optran 1 1 1 0 0 0
save vsensep#branch vsensen#branch dp dn

op
let iout = -i(vsensep) * 1e6
echo "iout_ua = $&iout"

* the floating source pushes into inp and pulls from inn, so the differential input is twice its current
ac dec 10 100k 100meg
let h = (i(vsensen) - i(vsensep)) / 2
let hdb = db(h)
meas ac fu when hdb=0
let fum = fu / 1e6
echo "fu_mhz = $&fum"

* noise needs the full save list, a reduced one aborts it
save all
noise v(dp, dn) idiff dec 10 100k 10meg
setplot noise1
let fnoise = frequency[10]
let noise_sim = 2 * inoise_spectrum[10] * 1e12
echo "noise_freq_hz = $&fnoise"

* shot noise of the loop, 2 q i_in (1 + r + sqrt(r)) per side and two sides in the difference
* the full form counts the follower and the output device separately, 2 sqrt(r)
let qe = 1.602177e-19
let iin = icm
let r = icm / ia
let noise_hand = sqrt(2 * 2 * qe * iin * (1 + r + sqrt(r))) * 1e12
let ratio = noise_sim / noise_hand
let noise_hand_full = sqrt(2 * 2 * qe * iin * (1 + r + 2 * sqrt(r))) * 1e12
echo "noise_sim_pa = $&noise_sim"
echo "noise_hand_pa = $&noise_hand"
echo "noise_ratio = $&ratio"
echo "noise_hand_full_pa = $&noise_hand_full"
let ratio_full = noise_sim / noise_hand_full
echo "noise_ratio_full = $&ratio_full"
.endc

.end
