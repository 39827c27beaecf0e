.subckt ptat_bias iref ibin vcas1 vcas2 vbcas hold vdd vss

* pmos mirror, wide-swing cascode
xmp1 p1 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; long unit for mirror matching
xmc1 ng vcp p1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmp2 p2 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmc2 pg vcp p2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* delta-vbe core
xmn1 ng ng vb vss sg13_hv_nmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; sets the gate of the core cascodes
xmn2 pg ng c2 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; holds the wide collector at one vbe
xq1_0 vb vb vss vss npn13G2 Nx=1 selft=0 ; 8:64 units lower the area term of the untrimmed spread, no self-heating at these currents
xq1_1 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_2 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_3 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_4 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_5 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_6 vb vb vss vss npn13G2 Nx=1 selft=0
xq1_7 vb vb vss vss npn13G2 Nx=1 selft=0
xq2_0 c2 vb e2 vss npn13G2 Nx=1 selft=0 ; eight times the diode side
xq2_1 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_2 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_3 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_4 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_5 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_6 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_7 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_8 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_9 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_10 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_11 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_12 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_13 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_14 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_15 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_16 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_17 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_18 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_19 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_20 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_21 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_22 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_23 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_24 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_25 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_26 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_27 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_28 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_29 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_30 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_31 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_32 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_33 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_34 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_35 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_36 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_37 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_38 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_39 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_40 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_41 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_42 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_43 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_44 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_45 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_46 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_47 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_48 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_49 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_50 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_51 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_52 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_53 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_54 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_55 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_56 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_57 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_58 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_59 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_60 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_61 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_62 c2 vb e2 vss npn13G2 Nx=1 selft=0
xq2_63 c2 vb e2 vss npn13G2 Nx=1 selft=0
xrp e2 rm vss rppd w=1u l=29.55u b=0 ; with rhigh, 10.93 kohm for 5 ua from the delta-vbe of 55 mv
xrh rm vss vss rhigh w=4u l=9.3u b=0 ; 30% share, its negative tc leaves the ideality drift in i_a and covers the whole filter's own fall of about 4% at 125 c

* pmos cascode gate
xq3_0 c3 vb vss vss npn13G2 Nx=1 selft=0 ; the core density at the 5 ua of a mirror unit
xq3_1 c3 vb vss vss npn13G2 Nx=1 selft=0
xq3_2 c3 vb vss vss npn13G2 Nx=1 selft=0
xq3_3 c3 vb vss vss npn13G2 Nx=1 selft=0
xq3_4 c3 vb vss vss npn13G2 Nx=1 selft=0
xq3_5 c3 vb vss vss npn13G2 Nx=1 selft=0
xq3_6 c3 vb vss vss npn13G2 Nx=1 selft=0
xq3_7 c3 vb vss vss npn13G2 Nx=1 selft=0
xmn3 vcp ng c3 vss sg13_hv_nmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmb vcp vcp vdd vdd sg13_hv_pmos w=2u l=6u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; a third of a mirror unit, about 0.7 vov across the mirror device

* vcas1 at vbe + vgs + 0.25 v
xmp4 p4 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmc4 vcas1 vcp p4 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmn4 vcas1 vcas1 n4 vss sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u ; cascode density
xr4 n4 q4 vss rhigh w=1u l=34u b=0 ; 0.25 v at 5 ua
xq4_0 q4 q4 vss vss npn13G2 Nx=1 selft=0 ; unit density of the integrator loop devices
xq4_1 q4 q4 vss vss npn13G2 Nx=1 selft=0
xq4_2 q4 q4 vss vss npn13G2 Nx=1 selft=0
xq4_3 q4 q4 vss vss npn13G2 Nx=1 selft=0

* vcas2 at 2 vbe + vgs + 0.1 v, vbcas at 2 vbe
xmp5 vcas2 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; no cascode, the stack leaves too little room at 3.0 v and -40 c
xmn5 vcas2 vcas2 n5 vss sg13_hv_nmos w=8u l=1u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u ; cascode density
xr5 n5 vbcas vss rhigh w=1u l=13.5u b=0 ; 0.1 v at 5 ua
xq5_0 vbcas vbcas q5 vss npn13G2 Nx=1 selft=0
xq5_1 vbcas vbcas q5 vss npn13G2 Nx=1 selft=0
xq5_2 vbcas vbcas q5 vss npn13G2 Nx=1 selft=0
xq5_3 vbcas vbcas q5 vss npn13G2 Nx=1 selft=0
xq6_0 q5 q5 vss vss npn13G2 Nx=1 selft=0
xq6_1 q5 q5 vss vss npn13G2 Nx=1 selft=0
xq6_2 q5 q5 vss vss npn13G2 Nx=1 selft=0
xq6_3 q5 q5 vss vss npn13G2 Nx=1 selft=0
xcvb vdd vbcas cap_cmim w=10u l=10u ; lifts vbcas to 2 vbe with a fast supply before the core starts, so the hpf cascodes keep their vce under vocm

* both cascode biases are held low until the i_a sinks run, so that no integrator follower or
* output collector stands over a capacitor node that its loop has not charged yet
xmih release hold vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmil release hold vss vss sg13_hv_nmos w=0.5u l=1u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmhold1 vcas1 hold q4 vss sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; vcas1 one vbe up, the pickoff cascodes off
xmhold2 vbcas release vcas2 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; vcas2 near vbcas, also while the supply is still low

* outputs, two mirror units each
xmpiref0 piref0 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmciref0 iref vcp piref0 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmpiref1 piref1 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmciref1 iref vcp piref1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmpibin0 pibin0 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcibin0 ibin vcp pibin0 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmpibin1 pibin1 pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmcibin1 ibin vcp pibin1 vdd sg13_hv_pmos w=4u l=1u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* start-up
* the pull-up keeps a fraction of a microamp flowing, and the sense device holds the
* injector gate near vss once the diode side conducts
xmsu su vss vdd vdd sg13_hv_pmos w=0.3u l=120u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; below 0.4 ua at ff and -40 c
xmcs su ng cs vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; holds the sense collectors a vgs under the core cascode gate, near one vbe, while the pull-up has su at vdd
xqss_0 cs vb vss vss npn13G2 Nx=1 selft=0 ; two diode units, about twice the pull-up when running cold at ff and 3.6 v
xqss_1 cs vb vss vss npn13G2 Nx=1 selft=0
xmsi vdd su ng vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u ; injects into the diode side while the core is off

* wire loads
xcwpg pg vss cparasitic c=10f
xcwvcp vcp vss cparasitic c=10f
xcwng ng vss cparasitic c=10f
.ends ptat_bias
