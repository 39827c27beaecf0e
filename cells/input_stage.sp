.subckt input_stage inp inn sump sumn ibias vdd vss

* input pair
xqp cp inp ep vss npn13G2 Nx=2 selft=0 $ nx=2 keeps 60 ua far below the peak-ft current
xqn cn inn en vss npn13G2 Nx=2 selft=0
xrep ep tail vss rppd w=1u l=8.9u b=0 $ 2.35 kohm, gm re of 5.4 for hd3 near -58 db
xren en tail vss rppd w=1u l=8.9u b=0

* cascodes
xmcp dp vcas cp vss sg13_hv_nmos w=30u l=0.5u ng=6 as=10.2e-12 ad=9.0e-12 ps=43.6e-6 pd=36e-6 $ wide for low vgs at 78 ua peak
xmcn dn vcas cn vss sg13_hv_nmos w=30u l=0.5u ng=6 as=10.2e-12 ad=9.0e-12 ps=43.6e-6 pd=36e-6

* cascode gate from the tail node
* rppd drop sets the pair vce near 0.45 v, and tracks the emitter resistors over corners
xmb vcas vcas sb vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ same current density as the cascodes
xrb sb tail vss rppd w=0.5u l=285u b=0 $ 148 kohm at 4 ua
xmbp vcas pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmpb pb pb vdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6
xmnb pb ibias snb vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6 $ 4 ua copy of ibias
xrnb snb vss vss rppd w=0.5u l=143u b=0

* fold, 1:2, degenerated for noise
* the diode side carries only the signal and 24 ua, so the gain of 2 costs 48 ua per half
xmfp0 dp dp fsp0 vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34e-12 ad=30e-12 ps=136.8e-6 pd=120e-6 $ 24 ua against an 18 ua signal peak
xrfp0 vdd fsp0 vss rppd w=1u l=39.8u b=0 $ 10.4 kohm, 0.25 v at 24 ua
xmop0 sump dp osp0 vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34e-12 ad=30e-12 ps=136.8e-6 pd=120e-6 $ two units of the diode, separate for matching
xrop0 vdd osp0 vss rppd w=1u l=39.8u b=0
xmop1 sump dp osp1 vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34e-12 ad=30e-12 ps=136.8e-6 pd=120e-6
xrop1 vdd osp1 vss rppd w=1u l=39.8u b=0
xmfn0 dn dn fsn0 vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34e-12 ad=30e-12 ps=136.8e-6 pd=120e-6
xrfn0 vdd fsn0 vss rppd w=1u l=39.8u b=0
xmon0 sumn dn osn0 vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34e-12 ad=30e-12 ps=136.8e-6 pd=120e-6
xron0 vdd osn0 vss rppd w=1u l=39.8u b=0
xmon1 sumn dn osn1 vdd sg13_hv_pmos w=100u l=0.5u ng=10 as=34e-12 ad=30e-12 ps=136.8e-6 pd=120e-6
xron1 vdd osn1 vss rppd w=1u l=39.8u b=0

* pair dc source into the fold diode node
xmdn pdc ibias sdn vss sg13_hv_nmos w=4u l=1u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xrdn sdn vss vss rppd w=0.5u l=143u b=0
xmdd pdc pdc sdd vdd sg13_hv_pmos w=2u l=1u ng=1 as=0.68e-12 ad=0.68e-12 ps=4.68e-6 pd=4.68e-6 $ 4 ua diode, its noise is common to both halves
xrdd vdd sdd vss rppd w=0.5u l=190.8u b=0 $ 100 kohm, 0.4 v
xmdsp dp pdc sdsp vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12e-12 ad=5.4e-12 ps=25.2e-6 pd=21.6e-6 $ 36 ua of the pair's 60 ua
xrdsp vdd sdsp vss rppd w=1u l=42.4u b=0 $ 0.4 v, its noise is doubled by the fold
xmdsn dn pdc sdsn vdd sg13_hv_pmos w=18u l=1u ng=2 as=6.12e-12 ad=5.4e-12 ps=25.2e-6 pd=21.6e-6
xrdsn vdd sdsn vss rppd w=1u l=42.4u b=0

* dc sinks at the summing nodes
xmsp sump ibias ssp vss sg13_hv_nmos w=41u l=1u ng=6 as=13.9e-12 ad=12.3e-12 ps=55.8e-6 pd=49.2e-6 $ 41 ua leaves 47 ua standing in integrator 1, above the 36 ua internal peak
xrsp ssp vss vss rppd w=2.05u l=57u b=0 $ 0.3 v drop, same as the master
xmsn sumn ibias ssn vss sg13_hv_nmos w=41u l=1u ng=6 as=13.9e-12 ad=12.3e-12 ps=55.8e-6 pd=49.2e-6
xrsn ssn vss vss rppd w=2.05u l=57u b=0

* tail and bias master
xmt tail ibias st vss sg13_hv_nmos w=124u l=1u ng=16 as=42.2e-12 ad=37.2e-12 ps=172.2e-6 pd=158.8e-6 $ 12.4 ibias units, 124 ua
xrt st vss vss rppd w=6.2u l=57u b=0
xm0 ibias ibias s0 vss sg13_hv_nmos w=10u l=1u ng=2 as=3.4e-12 ad=3.4e-12 ps=15.4e-6 pd=15.4e-6 $ 10 ua master
xr0 s0 vss vss rppd w=0.5u l=57u b=0 $ 30 kohm, 0.3 v drop

* wire loads
xcwcp cp vss cparasitic c=10f
xcwcn cn vss cparasitic c=10f
xcwdp dp vss cparasitic c=10f
xcwdn dn vss cparasitic c=10f
xcwvcas vcas vss cparasitic c=10f
xcwtail tail vss cparasitic c=10f
xcwbias ibias vss cparasitic c=10f

.ends input_stage
