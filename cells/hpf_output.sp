.subckt hpf_output xp xn outp outn vbcas vss

* replica of the integrator 1 input diodes, quarter of the lpf scale at the pins
xqrp1 cp xp vss vss npn13G2 Nx=1 selft=0 $ 4 units against the 32 of integrator 1, one eighth of the doubled summing node
xqrp2 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp3 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp4 cp xp vss vss npn13G2 Nx=1 selft=0
xqrn1 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn2 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn3 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn4 cn xn vss vss npn13G2 Nx=1 selft=0

* cascodes
xqcp outp vbcas cp vss npn13G2 Nx=2 selft=0 $ nx=2 for the 4.6 mhz peaks
xqcn outn vbcas cn vss npn13G2 Nx=2 selft=0

* wire loads
xcwcp cp vss cparasitic c=10f
xcwcn cn vss cparasitic c=10f

.ends hpf_output
