* fixtures of the model bench's block runs, included by the decks that measure/model.py writes

* 32 npn13G2 units, diode connected, as an integrator input sees them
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

* one stage: a norton source of 10 meg and the trim_dac's sink drive the integrator, whose i_a and i_x
* come from the trim_dac and whose output drives its pickoff. the next copies go into the next
* integrator's input diodes and the feedback copies into the summing-node diodes, every branch through
* a sense source
.subckt stage nextp nextn iap ian ixp ixn sinkp sinkn vcas1 vcas2 vdd params: lead=2 ratio=1 next=1 unit=1
+ iin=1u
iinp 0 np dc {iin+0.8/10meg} ac 1
iinn 0 nn dc {iin+0.8/10meg} ac 1 180
rnp np 0 10meg
rnn nn 0 10meg
vinp np inp 0
vinn nn inn 0
vsinkp inp sinkp 0
vsinkn inn sinkn 0
xint inp inn outp outn iap ian ixp ixn vcas2 vdd 0 integrator lead={lead}
voutp pp outp 0
voutn pn outn 0
xpick pp pn xp xn fp fn vcas1 vdd 0 pickoff ratio={ratio} next={next} unit={unit}
vnextp xp nextp 0
vnextn xn nextn 0
vfbp fp sp 0
vfbn fn sn 0
xsp sp diodes
xsn sn diodes
xwinp inp 0 cparasitic c=25f
xwinn inn 0 cparasitic c=25f
xwoutp outp 0 cparasitic c=25f
xwoutn outn 0 cparasitic c=25f
xwsp sp 0 cparasitic c=25f
xwsn sn 0 cparasitic c=25f
xwnextp nextp 0 cparasitic c=25f
xwnextn nextn 0 cparasitic c=25f
.ends stage

* integrator k as trim_dac sees it, as in benches/trim_dac.sp: its input and two-vbe diodes and capacitors,
* the input fed at the input quiescent current and the capacitor node held by diodes at the output's
.subckt dac_load iap ian iasp iasn ixp ixn vref params: iin=1u iout=1u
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
.ends dac_load
