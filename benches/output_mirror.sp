output mirror and hpf output testbench
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vcm vcm 0 {vocm}

* integrator 5 next copies, hv pmos stand-in
iinp pgp 0 3.5u
iinn pgn 0 3.5u
xpdp pgp pgp vdd vdd sg13_hv_pmos w=32u l=0.5u ng=6 as=10.9e-12 ad=5.44e-12 ps=48.8e-6 pd=24.4e-6
xpdn pgn pgn vdd vdd sg13_hv_pmos w=32u l=0.5u ng=6 as=10.9e-12 ad=5.44e-12 ps=48.8e-6 pd=24.4e-6
xpcp ip pgp vdd vdd sg13_hv_pmos w=32u l=0.5u ng=6 as=10.9e-12 ad=5.44e-12 ps=48.8e-6 pd=24.4e-6
xpcn in pgn vdd vdd sg13_hv_pmos w=32u l=0.5u ng=6 as=10.9e-12 ad=5.44e-12 ps=48.8e-6 pd=24.4e-6
vip ip inp 0
vin in inn 0
xcwip inp 0 cparasitic c=25f
xcwin inn 0 cparasitic c=25f

xom inp inn lpp lpn 0 output_mirror

* converter load, noiseless because its noise belongs to the converter
rlp lpp vcm 4k noisy=0
rln lpn vcm 4k noisy=0
clp lpp vcm 1p
cln lpn vcm 1p

* summing-node stand-in, integrator 1 input diodes at 48.5 ua
isp vdd s1p 48.5u
isn vdd s1n 48.5u
vsp s1p sp 0
vsn s1n sn 0
xqsp0 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp1 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp2 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp3 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp4 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp5 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp6 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp7 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp8 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp9 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp10 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp11 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp12 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp13 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp14 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp15 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp16 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp17 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp18 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp19 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp20 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp21 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp22 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp23 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp24 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp25 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp26 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp27 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp28 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp29 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp30 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsp31 sp sp 0 0 npn13G2 Nx=1 selft=0
xqsn0 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn1 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn2 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn3 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn4 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn5 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn6 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn7 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn8 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn9 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn10 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn11 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn12 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn13 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn14 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn15 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn16 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn17 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn18 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn19 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn20 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn21 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn22 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn23 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn24 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn25 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn26 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn27 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn28 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn29 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn30 sn sn 0 0 npn13G2 Nx=1 selft=0
xqsn31 sn sn 0 0 npn13G2 Nx=1 selft=0

* npn cascode base, two vbe
ivb vdd vbcas 10u
xqb1 vbcas vbcas vb1 0 npn13G2 Nx=1 selft=0
xqb2 vb1 vb1 0 0 npn13G2 Nx=1 selft=0
xcwb vbcas 0 cparasitic c=50f

xhp sp sn hpp hpn vbcas 0 hpf_output
rhp hpp vcm 4k noisy=0
rhn hpn vcm 4k noisy=0
chp hpp vcm 1p
chn hpn vcm 1p

.control
optran 1 1 1 0 0 0
save v(vcm) v(lpp) v(lpn) v(hpp) v(hpn) v(inp) i(vip) i(vin) v(xom.cp) v(xom.cn) v(xom.mp) v(xhp.cp) v(sp) v(vbcas) i(vsp) @rlp[i] @rln[i] @rhp[i] i(vdd)
op
let iin_ua = i(vip)*1e6
let ratio_q = (v(vcm)-v(lpp))/4e3/i(vip)
let hpf_ratio_q = (v(vcm)-v(hpp))/4e3/48.5e-6
let pin_q = v(lpp)
let hpf_pin_q = v(hpp)
let vce_mirror_q = v(xom.cp)
let vce_cascode_q = v(lpp)-v(xom.cp)
let vce_replica_q = v(xhp.cp)
let vce_hpf_cascode_q = v(hpp)-v(xhp.cp)
let idd_ua = -i(vdd)*1e6
print iin_ua ratio_q hpf_ratio_q pin_q hpf_pin_q vce_mirror_q vce_cascode_q vce_replica_q vce_hpf_cascode_q idd_ua

* class-ab peak of the stage 5 copies at the 1 mhz full scale, tt
alter iinp dc = 61.1u
alter iinn dc = 0.22u
op
let iin_pk_ua = i(vip)*1e6
let ratio_pk = (v(vcm)-v(lpp))/4e3/i(vip)
let ratio_low = (v(vcm)-v(lpn))/4e3/i(vin)
let pin_min = v(lpp)
let pin_max = v(lpn)
let vce_mirror_pk = v(xom.cp)
let vce_cascode_pk = v(lpp)-v(xom.cp)
let vce_cascode_max = v(lpn)-v(xom.cn)
print iin_pk_ua ratio_pk ratio_low pin_min pin_max vce_mirror_pk vce_cascode_pk vce_cascode_max
.endc
.end
