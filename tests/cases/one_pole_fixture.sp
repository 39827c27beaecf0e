* one-pole stand-in with the fixture's ports: pole at 5.52 MHz x (36 + code) / 50

.param code=16
vsupply vdd 0 {vdd}
rsourcep sp inp 50
rsourcen sn inn 50

vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
bcount count 0 v = 36 + 16*u(v(trim4)-v(vdd)/2) + 8*u(v(trim3)-v(vdd)/2) + 4*u(v(trim2)-v(vdd)/2) + 2*u(v(trim1)-v(vdd)/2) + u(v(trim0)-v(vdd)/2)

* low pass
gdrive 0 lpp inp inn 1m
bpole lpp 0 i = v(lpp) * 1m * v(count) / 50
cpole lpp 0 28.833p
rlpn lpn 0 1k
rleak lpp 0 1meg

* high pass, the input less the low pass
bhighpass hpp 0 v = v(inp,inn) - v(lpp) * v(count) / 50
rhpn hpn 0 1k
