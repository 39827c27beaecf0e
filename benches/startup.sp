ptat_bias start-up on a slow supply ramp
.option method=gear reltol=1e-4

* supply ramp and hold
vsup vdd 0 pwl(0 0 100u {vdd} 150u {vdd})
* hold low, as the trim_dac leaves it once its sinks run
xbias iref ibin vcas1 vcas2 vbcas 0 vdd 0 ptat_bias

* trim_dac master diode
vmref iref ld1 0
xld1 ld1 ld1 0 0 sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* input_stage bias diode
vmbin ibin ld2 0
xld2 ld2 ld2 0 0 sg13_hv_nmos w=8u l=4u ng=1 as=3.2p ad=3.2p ps=16.8u pd=16.8u

* bias net wire loads
xcw1 vcas1 0 cparasitic c=50f
xcw2 vcas2 0 cparasitic c=50f
xcw3 vbcas 0 cparasitic c=50f
xcw4 iref 0 cparasitic c=50f
xcw5 ibin 0 cparasitic c=50f

* core resistor replica at the core voltage
vrep rep 0 55m
xrp rep rm 0 rppd w=1u l=29.55u b=0
xrh rm 0 0 rhigh w=4u l=9.3u b=0

* die temperature for the thermal voltage
btemp tdie 0 v=temper
rtemp tdie 0 1meg

.control
save vdd vsup#branch vmref#branch vmbin#branch vrep#branch tdie @n.xbias.xmsi.nsg13_hv_nmos[ids] @n.xbias.xmn1.nsg13_hv_nmos[ids]
tran 20n 150u 0 100n

* the output carries two core units
let vt = 1.380649e-23 * (v(tdie) + 273.15) / 1.602176634e-19
let rcore = 55m / (-vrep#branch)
let expected = 2 * vt * ln(8) / rcore
let ratio = vmref#branch / expected
let deviation = abs(ratio - 1)
let injector = @n.xbias.xmsi.nsg13_hv_nmos[ids]
* the picoamp keeps the share finite while the core is off
let share = injector / (@n.xbias.xmn1.nsg13_hv_nmos[ids] + 1p)

* started means within 10% of the ptat law with the injector under 1% of the core current
let band = deviation / 0.1
let off = share / 0.01
let worst = band + (off - band) * (off gt band)
let last = length(ratio) - 1
let expected_ua = expected[last] * 1e6
let final_ua = vmref#branch[last] * 1e6
let injector_na = injector[last] * 1e9
let injector_share_pct = share[last] * 100
let tref = 100u * 3.0 / v(vdd)[last]

let t_start_us = 1000
if worst[last] < 1
  let t_in_band = -1
  meas tran t_in_band when worst=1 cross=last
  if t_in_band < 0
    let t_in_band = 0
  end
  let t_start_us = (t_in_band - tref) * 1e6
  if t_start_us < 0
    let t_start_us = 0
  end
end

echo "expected_ua = $&expected_ua"
echo "final_ua = $&final_ua"
echo "injector_na = $&injector_na"
echo "injector_share_pct = $&injector_share_pct"
echo "t_start_us = $&t_start_us"

* own supply current once settled, outputs excluded
let idd_ua = (-vsup#branch[last] - vmref#branch[last] - vmbin#branch[last]) * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
