.subckt hpf_output xp xn outp outn vbcas vss

* quarter-scale replica of the integrator 1 input diodes
xqrp1 cp xp vss vss npn13G2 Nx=1 selft=0 $ 8 units against the 32 of integrator 1
xqrp2 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp3 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp4 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp5 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp6 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp7 cp xp vss vss npn13G2 Nx=1 selft=0
xqrp8 cp xp vss vss npn13G2 Nx=1 selft=0
xqrn1 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn2 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn3 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn4 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn5 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn6 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn7 cn xn vss vss npn13G2 Nx=1 selft=0
xqrn8 cn xn vss vss npn13G2 Nx=1 selft=0

* cascodes
xqcp outp vbcas cp vss npn13G2 Nx=2 selft=0 $ nx=2 for the 4.6 mhz peaks
xqcn outn vbcas cn vss npn13G2 Nx=2 selft=0

* wire loads
xcwcp cp vss cparasitic c=10f
xcwcn cn vss cparasitic c=10f

.ends hpf_output
