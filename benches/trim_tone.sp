trim tone at the tester's amplitude
.include filter_fixture.sp

* the tester applies its 4.6 mhz trim tone at 2 mvpp differential about vicm, 40 db under full scale,
* because a full-scale tone at the cutoff compresses the class-AB chain
vinp sp 0 dc {vicm} ac 0.5 sin({vicm} 0.5m 4.6meg)
vinn sn 0 dc {vicm} ac 0.5 180 sin({vicm} -0.5m 4.6meg)

.control
optran 1 1 1 0 0 0
set wr_singlescale
option method=gear

* small signal, dc reference and trim frequency
save v(sp) v(sn) v(lpp) v(lpn) v(hpp) v(hpn) v(xdut.in2p) v(xdut.in2n) v(xdut.in3p) v(xdut.in3n) v(xdut.in4p) v(xdut.in4n) v(xdut.in5p) v(xdut.in5n)
ac lin 3 1k 4.6meg
let input = mag(v(sp) - v(sn))
let lpf = mag(v(lpp) - v(lpn))
let hpf = mag(v(hpp) - v(hpn))
let bpf1 = mag(v(xdut.in2p) - v(xdut.in2n))
let bpf2 = mag(v(xdut.in3p) - v(xdut.in3n))
let bpf3 = mag(v(xdut.in4p) - v(xdut.in4n))
let bpf4 = mag(v(xdut.in5p) - v(xdut.in5n))
wrdata tone_ac.txt input lpf hpf bpf1 bpf2 bpf3 bpf4

* nine periods at 400 samples a period, of which the last four are analysed
save @rloadlpp[i] @cloadlpp[i] @rloadlpn[i] @cloadlpn[i] @rloadhpp[i] @cloadhpp[i] @rloadhpn[i] @cloadhpn[i]
tran 0.54347826n 1.9565217u
let input = v(sp) - v(sn)
let lpf = v(lpp) - v(lpn)
let hpf = v(hpp) - v(hpn)
let lpp_pin = -(@rloadlpp[i] + @cloadlpp[i])
let lpn_pin = -(@rloadlpn[i] + @cloadlpn[i])
let hpp_pin = -(@rloadhpp[i] + @cloadhpp[i])
let hpn_pin = -(@rloadhpn[i] + @cloadhpn[i])
let in2p = v(xdut.in2p)
let in2n = v(xdut.in2n)
let in3p = v(xdut.in3p)
let in3n = v(xdut.in3n)
let in4p = v(xdut.in4p)
let in4n = v(xdut.in4n)
let in5p = v(xdut.in5p)
let in5n = v(xdut.in5n)
linearize input lpf hpf lpp_pin lpn_pin hpp_pin hpn_pin in2p in2n in3p in3n in4p in4n in5p in5n
wrdata tone_tran.txt input lpf hpf lpp_pin lpn_pin hpp_pin hpn_pin in2p in2n in3p in3n in4p in4n in5p in5n
.endc
.end
