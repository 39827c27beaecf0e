ptat_bias operating point over temperature
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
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

.control
save vcas1 vcas2 vbcas iref ibin vmref#branch vmbin#branch vsup#branch
let iref27 = 0
foreach t 27 -40 125
  set temp = $t
  op
  let iref_ua = vmref#branch * 1e6
  let ibin_ua = vmbin#branch * 1e6
  let idd_ua = -vsup#branch * 1e6 - iref_ua - ibin_ua
  * the card's ideality drifts by tnf = 1.5e-4 per k, and the integrator gain goes as i / (n vt)
  let vt = 1.380649e-23 * ($t + 273.15) / 1.602176634e-19 * (1 + 1.5e-4 * ($t - 27))
  echo "temp = $t"
  print iref_ua ibin_ua idd_ua vcas1 vcas2 vbcas v(iref) v(ibin)
  if $t = 27
    let iref27 = iref_ua / vt
  else
    let cutoff_pct = 100 * (iref_ua / vt / iref27 - 1)
    print cutoff_pct
  end
end
.endc
.end
