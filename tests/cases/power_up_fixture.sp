* stand-in with the fixture's sources: xq1 sits between the supply and the converter's reference, which ends
* at vdd - vocm, and xq2 on the trim4 pin, which ends at vdd for code 16

.include tests/cases/power_up_cells.sp

vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1n {vdd})
rsourcep sp inp 50
rsourcen sn inn 50
rinp inp 0 1meg
rinn inn 0 1meg

vreference vcm 0 {vocm}
vtrim4 drive4 0 {vdd}
rtrim4 drive4 trim4 1k
rpin trim4 0 1meg

xdut vdd vcm trim4 0 standin
