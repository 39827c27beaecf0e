.subckt output_mirror inp inn outp outn vss

* stacked input diodes
xqtp inp inp mp vss npn13G2 Nx=1 selft=0
xqdp0 mp mp vss vss npn13G2 Nx=1 selft=0
xqdp1 mp mp vss vss npn13G2 Nx=1 selft=0
xqtn inn inn mn vss npn13G2 Nx=1 selft=0
xqdn0 mn mn vss vss npn13G2 Nx=1 selft=0
xqdn1 mn mn vss vss npn13G2 Nx=1 selft=0

* mirror output, one unit against two diode units
* the 2:1 ratio returns the doubled internal scale to 36 ua peak differential at the pins
xqop0 cp mp vss vss npn13G2 Nx=1 selft=0
xqon0 cn mn vss vss npn13G2 Nx=1 selft=0

* cascodes, base at two vbe
xqcp outp inp cp vss npn13G2 Nx=1 selft=0
xqcn outn inn cn vss npn13G2 Nx=1 selft=0

* wire loads
xcwmp mp vss cparasitic c=10f
xcwmn mn vss cparasitic c=10f

.ends output_mirror
