* stand-in for the walk between trim codes: one node of the die, xdut.level, settles at 36 + code volts
* through a 1 ns time constant; the pins have the fixture's names and driver resistance

.subckt counter trim4 trim3 trim2 trim1 trim0 vdd
bcount drive 0 v = 36 + 16*u(v(trim4)-v(vdd)/2) + 8*u(v(trim3)-v(vdd)/2) + 4*u(v(trim2)-v(vdd)/2) + 2*u(v(trim1)-v(vdd)/2) + u(v(trim0)-v(vdd)/2)
rlevel drive level 1k
clevel level 0 1p
.ends

vsupply vdd 0 {vdd}
rsourcep sp 0 1k
rsourcen sn 0 1k
vtrim4 drive4 0 0
rtrim4 drive4 trim4 1k
vtrim3 drive3 0 0
rtrim3 drive3 trim3 1k
vtrim2 drive2 0 0
rtrim2 drive2 trim2 1k
vtrim1 drive1 0 0
rtrim1 drive1 trim1 1k
vtrim0 drive0 0 0
rtrim0 drive0 trim0 1k
xdut trim4 trim3 trim2 trim1 trim0 vdd counter
