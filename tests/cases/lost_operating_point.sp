a diode string whose operating point newton cannot reach in two iterations, with every fallback off
v1 a 0 dc 5
r1 a b 1k
d1 b c dmod
d2 c 0 dmod
.model dmod d is=1e-14
.option itl1=2 gminsteps=0 srcsteps=0
.control
optran 0 0 0 0 0 0
op
print v(b)
.endc
.end
