.subckt output_mirror inp inn outp outn vss

* stacked input diodes
xqtp inp inp mp vss npn13G2 Nx=1 selft=0
xqtn inn inn mn vss npn13G2 Nx=1 selft=0
xqdp1 mp mp vss vss npn13G2 Nx=1 selft=0
xqdp2 mp mp vss vss npn13G2 Nx=1 selft=0
xqdn1 mn mn vss vss npn13G2 Nx=1 selft=0
xqdn2 mn mn vss vss npn13G2 Nx=1 selft=0

* mirror outputs, two units each for matching
xqop1 cp mp vss vss npn13G2 Nx=1 selft=0
xqop2 cp mp vss vss npn13G2 Nx=1 selft=0
xqon1 cn mn vss vss npn13G2 Nx=1 selft=0
xqon2 cn mn vss vss npn13G2 Nx=1 selft=0

* cascodes, base at two vbe
xqcp outp inp cp vss npn13G2 Nx=1 selft=0 $ vce under 1.5 v with its base at two vbe
xqcn outn inn cn vss npn13G2 Nx=1 selft=0

* wire loads
xcwmp mp vss cparasitic c=10f
xcwmn mn vss cparasitic c=10f

.ends output_mirror
