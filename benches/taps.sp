high-pass and band-pass taps, LPF offset
.include filter_fixture.sp

vinp sp 0 dc {vicm} ac 0.5
vinn sn 0 dc {vicm} ac 0.5 180

.control
optran 1 1 1 0 0 0
set wr_singlescale
op
let lpf_offset_ua = (v(lpn) - v(lpp)) / 4k * 1e6
print lpf_offset_ua

* the band-pass taps are read as the next integrator's input diode voltages, which follow their currents
ac dec 40 100k 100meg
let hpf = mag(v(hpp) - v(hpn))
let bpf1 = mag(v(xdut.in2p) - v(xdut.in2n))
let bpf2 = mag(v(xdut.in3p) - v(xdut.in3n))
let bpf3 = mag(v(xdut.in4p) - v(xdut.in4n))
let bpf4 = mag(v(xdut.in5p) - v(xdut.in5n))
wrdata taps.txt hpf bpf1 bpf2 bpf3 bpf4
.endc
.end
