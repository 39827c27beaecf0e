thd, first attempt
==================

The row asks for an LPF THD of at most -46 dB at 1 MHz and 200 mVpp
differential, at every corner.

Change: the first cut of the whole filter, with the phase-lead replica in every
integrator, whole-unit copies at every pickoff and one internal full scale.

Figure: -35.6 dB at tt (thd bench, schematic, code 16). Almost all of it is
third harmonic (1.6%), which falls only to 1.25% and 0.93% at 100 and 50 mVpp,
so it is no weak cubic term. The lone stage 5 integrator gives -45.5 dB
(benches/int5_thd.sp), and a tap-by-tap reading of the same run shows the third
harmonic growing towards the summing node.

Design notes, section "Missed rows", thd, attempt 1.
