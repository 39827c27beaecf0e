full-scale tone into mismatched converter loads
.include filter_fixture.sp

vinp sp 0 dc {vicm} sin({vicm} 50m 1meg)
vinn sn 0 dc {vicm} sin({vicm} -50m 1meg)

.control
optran 1 1 1 0 0 0

* the lpn load is the nominal impedance times 1.01
let resistance = @rloadlpn[resistance] * 1.01
let capacitance = @cloadlpn[capacitance] / 1.01
alter rloadlpn resistance = $&resistance
alter cloadlpn capacitance = $&capacitance
print @rloadlpp[resistance] @rloadlpn[resistance] @cloadlpp[capacitance] @cloadlpn[capacitance]

* settled within 1 us, so the last period is analysed
save v(lpp) v(lpn)
tran 0.5n 2.5u 0 0.5n
let lpfdiff = v(lpp) - v(lpn)
linearize lpfdiff
set fourgridsize = 1024
fourier 1meg lpfdiff
.endc
.end
