Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below has a failing case, a fix or the
reason for none, and the test or run that covers it. The results are from
ngspice runs of the schematic at the typical corner unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 24 39

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - Dynamic range near 49 to 52 dB, because the loop shot noise I_in v_n / V_T of integrator 1 was left out.
     - serious
     - Degenerated DC sink at the summing node, node scales s_1 = 4 and s_2 = 2, noise budgeted device by device.
     - dynamic_range at every corner: 54.2 dB at tt, still missed (design notes, missed rows). benches/int1_noise.sp: 10.84 pA/sqrt(Hz) differential at 1 MHz from .noise against 9.29 from 2 q I_in (1 + r + sqrt(r)), a ratio of 1.17. Q3 and Q4 each add a sqrt(r) term, and 2 q I_in (1 + r + 2 sqrt(r)) gives 10.72, within 1%.
   * - R2
     - THD near -44.5 dB, because the base currents at the capacitor nodes of integrators 4 and 5 follow I_o1 + I_o2.
     - serious
     - Tracking base-current compensation or a lower internal scale, chosen on the integrator bench.
     - thd at every corner: -35.8 dB at tt, missed. benches/int5_thd.sp, integrator 5 with its pickoff load at full scale: -45.5 dB at tt, -44.1 dB at slow_cold, -47.6 dB at fast_hot. A tracking base-current source tried on that bench moved it by 0.2 dB only, and half or double internal scale made it worse, so base current is not the main cause. The whole filter is worse still (design notes, missed rows).
   * - R3
     - A 10% area sigma per npn13G2 instance spreads the untrimmed cutoff by about 22% with single devices.
     - serious
     - 32 separate unit instances per loop device and per PTAT device; master current I_unit (36 + code).
     - cutoff_trimmed with 8 samples at every corner and both temperature ends. At tt the 8 samples trimmed to codes 13 to 21 and gave 4.42 to 4.77 MHz over -40 and 125 C, inside 4.37 to 4.83 MHz. At slow_cold they trimmed to codes 24 to 31 and fell to 4.29 MHz at 125 C, and at fast_hot the search found no operating point, so the row is open.
   * - R4
     - I_X had the wrong sign, since base currents add loss.
     - moderate
     - I_X sourced into the capacitor nodes, its ratio set per stage for the temperature ends.
     - benches/integrator.sp prints gain and loss at -40, 27 and 125 C at each corner (design notes, integrator).
   * - R5
     - Class-AB pins move in common mode at twice the signal frequency, so a converter with poor common-mode rejection adds HD2.
     - moderate
     - The datasheet states the pin range and a converter rejection of at least 41 dB at 2 MHz.
     - benches/mismatch.sp, the full-scale 1 MHz tone with the lpn load 1% higher in impedance: LPF HD2 of -56.1 dB at tt and fast_hot and -56.2 dB at slow_cold, reported (load_mismatch_hd2).
   * - R6
     - Input pair cascode gate tracking 2 VBE gave VCE of 0.28 V at fast_hot.
     - moderate
     - Cascode gate from the pair's emitter node plus one hv NMOS VGS.
     - npn_vce row and the smallest VCE of the thd run. benches/input_stage.sp: pair VCE 0.36 V at fast_hot, 0.34 V at ff, 125 C and 3.0 V.
   * - R7
     - The start-up measure found nothing at slow_cold and timed the ramp at fast_hot.
     - moderate
     - Reference time from the ramp, VDD held after it, 10% band, clamped at 0.
     - startup at every corner: 0 us at tt. The band is taken around the running core's expected current (second review, case 2).
   * - R8
     - Supply margin used up by the corrected fixed point and the HPF turnaround.
     - moderate
     - HPF replica straight to the pins through an npn cascode, supply table redone.
     - supply_current: 0.975 mA at tt.
   * - R9
     - Integrator output headroom did not add up, and class-AB peaks raise the pickoff overdrive 3.7 times.
     - moderate
     - Output collector 0.3 V below its base allowed, pickoff overdrive 0.15 V or less at the 1 MHz peak.
     - Every row at slow_cold, the smallest VCE of the thd run, and benches/pickoff.sp (overdrive 0.146 V at the stage 5 peak, worst corner).
   * - R10
     - rhigh cancels the rppd TC only at typical, and beta moves from 950 to 310 over temperature.
     - minor
     - rhigh share balanced between bcs and wcs, I_X ratio set for the extremes.
     - cutoff_trimmed at -40 and 125 C at every corner. The kit's delta-VBE rises faster than V_T, so the balancing share is 1.6% (benches/bias.sp: cutoff factor within -0.36% over temperature at every corner).
   * - R11
     - Plan figures were off (summing node, integrator outputs, lowest LPF pin).
     - minor
     - Figures recomputed.
     - The README's table of simulated operating points and results.

Second review
-------------

A second reading of the plan against the specification gave two more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 24 33

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - 1
     - A full-scale tone at 4.6 MHz drives integrators 1 and 2 to peaks of 330 and 267 uA, far past anything the 1 MHz rows exercise, and a full-scale trim tone could give a wrong code.
     - serious
     - Pickoffs sized for the 4.6 MHz peaks, a full-scale transient there at slow_cold, and a stated trim-tone amplitude checked against .ac.
     - benches/pickoff.sp at those peaks: overdrive up to 0.63 V at fast_hot, copies still matched in triode, integrator collector 0.18 V above its base at worst. benches/trim_tone.sp applies the trim tone at full scale (200 mVpp) and finds no device cut off, but every tap 2 to 4 dB under .ac at every corner (3.53 dB at slow_cold), so the row trim_tone_gain (at most 0.1 dB) stands in the pending list.
   * - 2
     - A start-up bench that compares the current with the run's own final value passes a core that never starts, and reads 0 for an overshoot that settles late.
     - serious
     - Compare with the running core's expected current and time the last entry into the band.
     - benches/startup.sp takes the expected current from the PTAT law on a replica of the same kit resistors, times the last entry into the band and prints 1000 when the final current is outside it. With the injector removed the figure is 1000 at tt and slow_cold.

Review of the first landed circuit
----------------------------------

The first landed circuit was taken apart by substitution, noise-breakdown,
temperature and solver runs, and the revised plan was read once more against
the specification. Each finding keeps its id. The results name the run that
made them. The full sign-off run of this revision is the one CI makes on
every landing. Its figures were not in when this table was written, so each
row names the trial run that gave its result.

.. list-table::
   :header-rows: 1
   :widths: 5 26 8 26 35

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - S1
     - A fresh clone's CI lost two met rows to a search bounded in seconds on a loaded machine, and 16 of 48 trimmed runs at fast_hot and the tt and slow_cold sweeps lost their operating point.
     - serious
     - Generated nodesets per corner and condition, the transient fallback off, one operating point a deck with its temperature and supply set in the header, no bound in seconds, the ngspice log kept on every failure. The root cause of most lost points was a floating drain in every switched-off trim unit, now steered to vdd.
     - The nodeset bench and its row nodeset_agreement at every corner (trial runs at commit 575ba7c: largest shift 46, 53 and 0.002 uV at tt, fast_hot and slow_cold). After the trim units were steered, the trimmed bench gave a value for all 8 seeds at tt and -40 C.
   * - S2
     - The sign-off run took 41 minutes against 30.
     - moderate
     - Fail-fast operating points, two-point searches (1 kHz and 4.6 MHz), an 81-point sweep for the -3 dB interpolation of each code.
     - Wall time of the fresh-clone CI in the README: 80 minutes on 8 cores for commit 5ea04c0, so the 30-minute aim is not met. The operating-point section of the design notes gives where the time goes.
   * - S3
     - The trimmed cutoff fell about 4% from -40 to 125 C, because the 1.6% rhigh share made I_A / V_T flat and left the ideality drift.
     - serious
     - rhigh share raised, first to 14.5% (I_A / (n V_T) flat within 1.5%), then to 30%, because the whole filter on the extracted core still fell 4% to 5% at slow_cold and 125 C with 14.5%.
     - benches/bias.sp at every corner and crossing (design notes, bias and trim). cutoff_trimmed at both temperature ends (trimmed bench with the 14.5% share: 4.43 to 4.56 MHz over the 8 seeds at tt and -40 C, 4.01 to 4.50 MHz at slow_cold and 125 C; the 30% share is judged by the sign-off run).
   * - S4
     - The 8 fixed seeds spread the untrimmed cutoff with 5.3% sigma, and the trim range sat off centre.
     - serious
     - PTAT core enlarged to 8:64 (16:128 lost the operating point), codes printed per seed.
     - The trimmed bench prints the code of every seed and corner. In the fresh-clone CI run of commit 5ea04c0 the seeds took codes 7 to 21 at tt, 20 to 31 at slow_cold and 0 to 7 at fast_hot; seed 3 at slow_cold at code 31 and seed 2 at fast_hot at code 0 stay outside the limit, so cutoff_trimmed stays pending. The untrimmed spread at tt is now sigma 8.7% over the 8 seeds, split by block and set against the process spread in the design notes (missed rows).
   * - S5
     - THD of -35.8 dB at tt, from integrators 4 and 5 and the pickoffs of those stages.
     - serious
     - Input copies at 1/2 and 1/4 into integrators 4 and 5, half-width mirrors at those pickoffs.
     - Substitution runs on the final netlist (design notes, signal levels): the stage 5 mirror is worth 1.9 dB, stage 3 nothing. thd at every corner (-36.2, -37.0 and -33.4 dB at tt, slow_cold and fast_hot, schematic copies of the third attempt; -36.9, -40.5 and -33.9 dB on the extracted core in the fresh-clone CI run of commit 5ea04c0).
   * - S6
     - Dynamic range of 54.2 dB, with the summing node idling at 64 uA against a 17.6 uA peak.
     - serious
     - Internal full scale doubled, standing currents lowered, 2:1 output mirror.
     - dynamic_range at every corner (60.9, 62.2 and 58.9 dB, the same runs; 60.65, 62.65 and 58.02 dB on the extracted core in the fresh-clone CI run of commit 5ea04c0). fast_hot stays pending; the design notes (missed rows) give why it falls there.
   * - S7
     - The I_A source and sink of integrators 4 and 5 add noise as 1 / a_k cubed.
     - serious
     - Every I_A source and sink degenerated from its own degenerated diode.
     - The noise breakdown of the third attempt: their share fell from 19% to 8.6% of the output noise power.
   * - S8
     - A drawn core without its layout key, or listed under a parent, is still simulated as schematic.
     - moderate
     - Leaf cells only, the layout key in the models configuration.
     - The sign-off run's notes name integrator_core as extracted in every whole-filter row. signoff/integrator_core.toml passes DRC, LVS and core_unity_gain (4.10, 3.77 and 4.47 MHz).
   * - S9
     - Doubling the pair's swing at 60 uA modulates it by 60%.
     - serious
     - Pair unchanged, the factor of 2 in a 1:2 fold whose diode side carries the signal and 24 uA, a separate 36 uA source for the rest of the pair current.
     - benches/input_stage.sp loaded as in the filter: HD3 -47.7 dB at tt, -35.6 dB at slow_cold and -37.0 dB at fast_hot. The pair alone gives -57.7 dB at tt. The fold diode node distorts, and at slow_cold the fold diode cuts off at the signal peak (block testbenches), so the fix is not complete.
   * - S10
     - With too little standing current at the summing node, a full-scale 18.4 MHz tone or a step cuts integrator 1's input off.
     - moderate
     - 47 uA standing per half at the doubled scale.
     - Rows int1_floor_two_tone and int1_floor_step (at least 10 uA) at every corner (56.2, 36.9 and 89.4 uA in the two-tone run and 57.4, 38.4 and 90.1 uA in the step run, on the netlist before the signal levels were redesigned; the present netlist is judged by the sign-off run).
   * - S11
     - A larger PTAT core with a one-unit sense device leaves the injector on at ff, -40 C and 3.6 V.
     - serious
     - Sense device scaled with the core (two units for 8:64), start-up counted only with the injector under 1% of the core current, the nodeset refused in such a state.
     - startup at every corner and at ff, -40 C and 3.6 V: injector under 1e-20 A, started before the reference time (0 us). The planted start-up fault still gives 1000.
   * - S12
     - A planted wrong copy ratio inside a block moves the model's block-run parameters and the transistors together, so it cannot fail model_cutoff.
     - moderate
     - The model's fault is a slip in the top-level netlist that the block runs do not see: pickoff 2 given ratio 1 instead of 2 (tests/faults/pickoff2_given_ratio_1.patch), failing trim_by_model.
     - The model bench on a patched copy at tt (``signoff sim signoff/foslogfilter.toml model --corner tt -j 1``, commit a48c200 with the patch applied): the model is unchanged (4.71684 MHz at code 16 and 27 C, equal to the unpatched run), the transistors fall to 3.21675 MHz there, model_cutoff 57.4% and trim_by_model 3.15 MHz with the model's code 15, both missed; without the patch 0.58% and 4.63 MHz, both met. The sign-off run's faults check reruns it.
   * - S13
     - No real-device change passed -40.4 dB of THD.
     - serious
     - The third attempt's table of THD, dynamic range and supply per step and scale (design notes, signal levels).
     - The sum of dynamic range and THD magnitude rose from 90.0 to 97.0 dB at tt against 106 dB needed. Each step of scale trades about 1 dB of THD for 3 dB of dynamic range, so thd stays pending with its best figure.
   * - S14
     - npn VCE reached 2.72 V during power-up, which no bench covered.
     - serious
     - Sense units cascoded, sinks after sources, cascode biases held until sinks run.
     - Both power-up rows at every corner, 1.433 V at most (fresh-clone CI of commit 446f036).
