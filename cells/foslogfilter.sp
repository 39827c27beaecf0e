.subckt foslogfilter inp inn lpp lpn hpp hpn trim4 trim3 trim2 trim1 trim0 vdd vss

* bias and trim
xbias iref ibin vcas1 vcas2 vbcas hold vdd vss ptat_bias
xdac iref trim4 trim3 trim2 trim1 trim0
+ ia1p ia1n ia2p ia2n ia3p ia3n ia4p ia4n ia5p ia5n
+ sump sumn in2p in2n in3p in3n in4p in4n in5p in5n
+ ix1p ix1n ix2p ix2n ix3p ix3n ix4p ix4n ix5p ix5n
+ hold vdd vss trim_dac

* input and summing node
xinput inp inn sump sumn ibin vdd vss input_stage

* integrators and pickoffs; every feedback copy crosses to the other half
* lead sets each integrator's zero against the excess phase of its loop nodes and pickoff
* next is the input copy ratio of the following integrator (a_4 = 1/2, a_5 = 1/4), whose i_a is raised to match
xint1 sump sumn out1p out1n ia1p ia1n ix1p ix1n vcas2 vdd vss integrator lead=5
xpick1 out1p out1n in2p in2n sumn sump vcas1 vdd vss pickoff ratio=3
xint2 in2p in2n out2p out2n ia2p ia2n ix2p ix2n vcas2 vdd vss integrator lead=6
xpick2 out2p out2n in3p in3n sumn sump vcas1 vdd vss pickoff ratio=2
xint3 in3p in3n out3p out3n ia3p ia3n ix3p ix3n vcas2 vdd vss integrator lead=5
xpick3 out3p out3n in4p in4n sumn sump vcas1 vdd vss pickoff ratio=1 next=0.5
xint4 in4p in4n out4p out4n ia4p ia4n ix4p ix4n vcas2 vdd vss integrator lead=9
xpick4 out4p out4n in5p in5n sumn sump vcas1 vdd vss pickoff ratio=1 next=0.25 unit=0.5
xint5 in5p in5n out5p out5n ia5p ia5n ix5p ix5n vcas2 vdd vss integrator lead=18
xpick5 out5p out5n lowp lown sumn sump vcas1 vdd vss pickoff ratio=1 unit=0.5

* outputs
xlowpass lowp lown lpp lpn vss output_mirror
xhighpass sump sumn hpp hpn vbcas vss hpf_output

* wire loads, signal nets between blocks
xwsump sump vss cparasitic c=25f
xwsumn sumn vss cparasitic c=25f
xwout1p out1p vss cparasitic c=25f
xwout1n out1n vss cparasitic c=25f
xwout2p out2p vss cparasitic c=25f
xwout2n out2n vss cparasitic c=25f
xwout3p out3p vss cparasitic c=25f
xwout3n out3n vss cparasitic c=25f
xwout4p out4p vss cparasitic c=25f
xwout4n out4n vss cparasitic c=25f
xwout5p out5p vss cparasitic c=25f
xwout5n out5n vss cparasitic c=25f
xwin2p in2p vss cparasitic c=25f
xwin2n in2n vss cparasitic c=25f
xwin3p in3p vss cparasitic c=25f
xwin3n in3n vss cparasitic c=25f
xwin4p in4p vss cparasitic c=25f
xwin4n in4n vss cparasitic c=25f
xwin5p in5p vss cparasitic c=25f
xwin5n in5n vss cparasitic c=25f
xwlowp lowp vss cparasitic c=25f
xwlown lown vss cparasitic c=25f

* wire loads, bias nets between blocks
xwiref iref vss cparasitic c=50f
xwibin ibin vss cparasitic c=50f
xwvcas1 vcas1 vss cparasitic c=50f
xwvcas2 vcas2 vss cparasitic c=50f
xwvbcas vbcas vss cparasitic c=50f
xwhold hold vss cparasitic c=50f
xwia1p ia1p vss cparasitic c=50f
xwia1n ia1n vss cparasitic c=50f
xwia2p ia2p vss cparasitic c=50f
xwia2n ia2n vss cparasitic c=50f
xwia3p ia3p vss cparasitic c=50f
xwia3n ia3n vss cparasitic c=50f
xwia4p ia4p vss cparasitic c=50f
xwia4n ia4n vss cparasitic c=50f
xwia5p ia5p vss cparasitic c=50f
xwia5n ia5n vss cparasitic c=50f
xwix1p ix1p vss cparasitic c=50f
xwix1n ix1n vss cparasitic c=50f
xwix2p ix2p vss cparasitic c=50f
xwix2n ix2n vss cparasitic c=50f
xwix3p ix3p vss cparasitic c=50f
xwix3n ix3n vss cparasitic c=50f
xwix4p ix4p vss cparasitic c=50f
xwix4n ix4n vss cparasitic c=50f
xwix5p ix5p vss cparasitic c=50f
xwix5n ix5n vss cparasitic c=50f
.ends foslogfilter
