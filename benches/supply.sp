quiescent supply current after power-up
.include filter_fixture.sp
.param rampfrom=0 ramptime=10u

vinp sp 0 {vicm}
vinn sn 0 {vicm}

.control
* a failed operating point ends the run at once, with no transient fallback
optran 1 1 1 0 0 0
option method=gear reltol=1e-4
tran 20n 40u
meas tran idd avg i(vsupply) from=30u to=40u
let idd_ma = -idd * 1e3
print idd_ma
.endc
.end
