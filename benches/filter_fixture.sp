* foslogfilter with its source and the converter load

.include cells/integrator.sp
.include cells/foslogfilter.sp

.param code=16
.param bit4={floor(code/16)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* a supply ramp is set by rampfrom and ramptime; the default holds vdd
.param rampfrom=1 ramptime=1n
vsupply vdd 0 dc {vdd} pwl(0 {vdd*rampfrom} {ramptime} {vdd})

rsourcep sp inp 50
rsourcen sn inn 50

xdut inp inn lpp lpn hpp hpn trim4 trim3 trim2 trim1 trim0 vdd 0 foslogfilter

* converter input, noiseless because its noise belongs to the converter
vreference vcm 0 {vocm}
rloadlpp lpp vcm 4k noisy=0
cloadlpp lpp vcm 1p
rloadlpn lpn vcm 4k noisy=0
cloadlpn lpn vcm 1p
rloadhpp hpp vcm 4k noisy=0
cloadhpp hpp vcm 1p
rloadhpn hpn vcm 4k noisy=0
cloadhpn hpn vcm 1p

* static trim code through the tester's driver resistance
vtrim4 drive4 0 {vdd*bit4}
rtrim4 drive4 trim4 1k
vtrim3 drive3 0 {vdd*bit3}
rtrim3 drive3 trim3 1k
vtrim2 drive2 0 {vdd*bit2}
rtrim2 drive2 trim2 1k
vtrim1 drive1 0 {vdd*bit1}
rtrim1 drive1 trim1 1k
vtrim0 drive0 0 {vdd*bit0}
rtrim0 drive0 trim0 1k

* starting point of the operating point, one set per corner
.include benches/nodeset.sp
