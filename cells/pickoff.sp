.subckt pickoff inp inn nextp nextn fbp fbn vcas1 vdd vss params: ratio=1 next=1 unit=1

* input cascodes
xmcp dp vcas1 inp vss sg13_hv_nmos w={ratio*32u} l=0.5u ng={ratio*4} as={ratio*10.9e-12} ad={ratio*5.44e-12} ps={ratio*48.8e-6} pd={ratio*24.4e-6} $ ratio units of 32 um, small vgs rise at the 4.6 mhz peaks
xmcn dn vcas1 inn vss sg13_hv_nmos w={ratio*32u} l=0.5u ng={ratio*4} as={ratio*10.9e-12} ad={ratio*5.44e-12} ps={ratio*48.8e-6} pd={ratio*24.4e-6}

* wide-swing mirror, ratio units on the input side
* unit scales the 36 um mirror unit; half a unit at stages 4 and 5 halves the gate charge that the
* class-ab swing takes from the diode, and leaves 0.3 v of overdrive at the doubled 1 mhz peak
* mirror and copy devices share one vsd, so the copies do not follow the supply or the load
xmdp ap dp vdd vdd sg13_hv_pmos w={unit*ratio*36u} l=0.5u ng={ratio*6*unit} as={unit*ratio*12.24e-12} ad={unit*ratio*6.12e-12} ps={unit*ratio*54.7e-6} pd={unit*ratio*27.4e-6} $ 0.15 v overdrive at 36 ua on a whole unit
xmdn an dn vdd vdd sg13_hv_pmos w={unit*ratio*36u} l=0.5u ng={ratio*6*unit} as={unit*ratio*12.24e-12} ad={unit*ratio*6.12e-12} ps={unit*ratio*54.7e-6} pd={unit*ratio*27.4e-6}
xmsp dp vbp ap vdd sg13_hv_pmos w={unit*ratio*36u} l=0.5u ng={ratio*6*unit} as={unit*ratio*12.24e-12} ad={unit*ratio*6.12e-12} ps={unit*ratio*54.7e-6} pd={unit*ratio*27.4e-6}
xmsn dn vbp an vdd sg13_hv_pmos w={unit*ratio*36u} l=0.5u ng={ratio*6*unit} as={unit*ratio*12.24e-12} ad={unit*ratio*6.12e-12} ps={unit*ratio*54.7e-6} pd={unit*ratio*27.4e-6}

* next-stage copies, next units of width
* a fraction of a unit keeps the 6 um finger and its density, so next=1/4 is 9 um in two fingers
xmxp bxp dp vdd vdd sg13_hv_pmos w={unit*next*36u} l=0.5u ng={max(1,floor(next*6*unit+0.5))} as={unit*next*12.24e-12} ad={unit*next*6.12e-12} ps={unit*next*54.7e-6} pd={unit*next*27.4e-6}
xmxn bxn dn vdd vdd sg13_hv_pmos w={unit*next*36u} l=0.5u ng={max(1,floor(next*6*unit+0.5))} as={unit*next*12.24e-12} ad={unit*next*6.12e-12} ps={unit*next*54.7e-6} pd={unit*next*27.4e-6}
xmkxp nextp vbp bxp vdd sg13_hv_pmos w={unit*next*36u} l=0.5u ng={max(1,floor(next*6*unit+0.5))} as={unit*next*12.24e-12} ad={unit*next*6.12e-12} ps={unit*next*54.7e-6} pd={unit*next*27.4e-6}
xmkxn nextn vbp bxn vdd sg13_hv_pmos w={unit*next*36u} l=0.5u ng={max(1,floor(next*6*unit+0.5))} as={unit*next*12.24e-12} ad={unit*next*6.12e-12} ps={unit*next*54.7e-6} pd={unit*next*27.4e-6}

* feedback copies
xmfp bfp dp vdd vdd sg13_hv_pmos w={unit*36u} l=0.5u ng={6*unit} as={unit*12.24e-12} ad={unit*6.12e-12} ps={unit*54.7e-6} pd={unit*27.4e-6}
xmfn bfn dn vdd vdd sg13_hv_pmos w={unit*36u} l=0.5u ng={6*unit} as={unit*12.24e-12} ad={unit*6.12e-12} ps={unit*54.7e-6} pd={unit*27.4e-6}
xmkfp fbp vbp bfp vdd sg13_hv_pmos w={unit*36u} l=0.5u ng={6*unit} as={unit*12.24e-12} ad={unit*6.12e-12} ps={unit*54.7e-6} pd={unit*27.4e-6}
xmkfn fbn vbp bfn vdd sg13_hv_pmos w={unit*36u} l=0.5u ng={6*unit} as={unit*12.24e-12} ad={unit*6.12e-12} ps={unit*54.7e-6} pd={unit*27.4e-6}

* cascode gate, about vth + 0.5 v below vdd
* the sink runs from vcas1 through a long channel, so no bias current port is needed
xmb vbp vbp vdd vdd sg13_hv_pmos w=0.35u l=3u ng=1 as=0.12e-12 ad=0.12e-12 ps=1.4e-6 pd=1.4e-6 $ weak diode, sets the common vsd near 0.4 v
xmbs vbp vcas1 vss vss sg13_hv_nmos w=0.35u l=56u ng=1 as=0.12e-12 ad=0.12e-12 ps=1.4e-6 pd=1.4e-6 $ about 0.5 ua

* wire loads
xcwdp dp vss cparasitic c=10f
xcwdn dn vss cparasitic c=10f
xcwvbp vbp vss cparasitic c=10f

.ends pickoff
