# foslogfilter

foslogfilter is a fully differential, log-domain, fifth-order Butterworth anti-alias filter macro in IHP SG13G2 for a motor-drive current-sense chip. It sits between the shunt amplifier and a 20 MS/s converter, takes a differential voltage and delivers simultaneous low-pass and high-pass current outputs. Its 4.6 MHz cutoff is trimmed in production by a 5-bit code, on a 3.0 to 3.6 V supply from -40 to 125 C. Five modified Seevinck class-AB integrators on npn13G2 translinear loops, each with two grounded 5 pF cap_cmim and no resistors, form a follow-the-leader feedback filter.

```
 inp, inn ──► input_stage ──► summing node ◄── feedback copies, crossed, 1/s_k ──────────────┐
 (50 ohm)    (rppd-degenerated  │                                                              │
              npn pair, 1:2 fold)├─► int1 ─► pickoff ─► int2 ─► pickoff ─► ... ─► int5 ─► pickoff ─► output_mirror ─► lpp, lpn
                                └─► hpf_output (eighth-scale replica of the int1 input) ───────────────────────────► hpp, hpn
 trim4..trim0 ─► trim_dac ◄── ptat_bias ──► cascode biases
                   └─► I_A and I_X of each integrator half
```

## Results

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| cutoff_trimmed, 8 seeds, -40 and 125 C | 4.37 to 4.83 MHz | 4.410 to 4.644 | 4.224 to 4.675, seed 6 at code 31 short | 4.343 to 4.777, seed 6 at 125 C low | pending |
| trim_monotonic, trim_step | 1, at most 3% | 1, 2.85% | 1, 2.92% | 1, 2.84% | met |
| trim_span_down, trim_span_up | at least 25% each | 31.3%, 28.8% | 31.4%, 29.6% | 33.6%, 33.6% | met |
| lpf_stopband at 18.4 MHz, nominal die at the tester's code | at least 45 dB | 63.5 | 65.4 | 63.7 | met |
| hpf_stopband at 1.15 MHz, nominal die at the tester's code (far lower on mismatch samples) | at least 45 dB | 58.8 | 57.3 | 59.6 | met |
| thd at 1 MHz, 200 mVpp, code 16 | at most -46 dB | -36.89 | -40.48 | -33.85 | pending |
| dynamic_range, code 16, an estimate from .ac and .noise | at least 60 dB | 60.6 | 62.7 | 58.0 | pending |
| supply_current, at the code the tester's procedure finds | at most 1 mA | 0.894 at code 15 | | | met |
| startup, ptat_bias on a 100 us VDD ramp | at most 5 us | 0 | 0 | 0 | met |
| npn_vce, over the full-scale 1 MHz tone at code 16 | at most 1.5 V | 1.14 | 1.17 | 1.11 | met |
| npn_vce_power_up, VDD from 0 V over 100 us | at most 1.5 V | 1.22 | 1.42 | 1.10 | met |
| npn_vce_fast_power_up, VDD from 0 V over 1 us | at most 1.5 V | 1.37 | 1.43 | 1.30 | met |
| filter_typical, filter_corners, code 16 | at least 40 dB | 64.5 | 75.1 | 49.9 | met |
| step_overshoot, 50 mV differential step from zero, code 16 | at most 20% | 8.9 | 6.2 | 10.2 | met |
| model_cutoff, codes 0, 16, 31 at -40, 27, 125 C | at most 2% | 0.51% | 0.55% | 1.99% | met |
| trim_by_model, transistors at the model's code | 4.37 to 4.83 MHz | 4.626, code 15 | 4.591, code 29 | 4.537, code 2 | met |
| core_unity_gain (integrator_core configuration, extracted layout) | 3.45 to 5.75 MHz | 4.10 | 3.77 | 4.47 | met |

Every figure comes from one run: the fresh-clone `.ci/run` at commit 14393a6, which took 80 minutes on 8 cores and exited 0. foslogfilter ended in SIGNOFF OPEN, with only the three rows of `signoff/pending` failed, and integrator_core in SIGNOFF PASS. The model's code equals the transistor search's at tt and slow_cold, and is one lower at fast_hot (2 against 3). The whole-filter rows are simulated on the schematic with the extracted integrator core in it, and core_unity_gain on the extracted core alone. Earlier runs, and the figures of the schematic before the core was extracted, are in the design notes. Every open row stands in `signoff/pending` with its reason.

The stopband rows are taken on the nominal die, as the specification gates them. On a die with mismatch the HPF stopband at 1.15 MHz falls well below 45 dB, because the eighth-scale replica of the integrator 1 input that forms the HPF output cancels at low frequency only while it matches integrator 1; no bench of the project measures the HPF on mismatch samples. The rows at code 16 do not use the die's own code, so their cutoff moves with process. step_overshoot holds for its 50 mV step; the benches run no other step size.

## Commands

| Command | What it does |
|---|---|
| `make main` | the typical-corner benches of the whole filter, one after another, with `signoff sim`; each prints its figures and leaves `spec/table.md` |
| `make test` | what CI runs: the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make plots` | the datasheet's curves: fresh `signoff sim` runs of the response, trimmed, distortion and noise benches at two ngspice processes at a time into `build/plots`, drawn into `doc/plots/` (about 70 CPU minutes) |

`make nodeset` rewrites the generated starting points of the whole filter's operating point (benches/nodeset/) after a change to the circuit. `make gds` draws the integrator core and `make extracted` writes its extracted netlist with the schematic's selft = 0 on every unit (`signoff extract` and scripts/extracted_core.py), which `make test` and `make signoff` do first, and `make png` renders its picture. `make blocks` runs the block testbenches (benches/blocks.toml) at the typical corner, and `make sweeps` runs the 32-code trim sweep at every corner. `make model` builds the real-number model's testbenches in Icarus (build/model/), and `make model-fit PARAMS=path` fits the model's LPF and HPF to the fifth-order Butterworth at codes 0, 16 and 31 and -40, 27 and 125 C from a parameter file of the model bench.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Icarus Verilog (iverilog and vvp), Python 3 and pytest (`.ci/run` installs pytest). `make plots` also needs matplotlib (`pip install matplotlib`). The layout needs KLayout and a Python with its `klayout` module (`PYTHON_EXE`, by default /opt/eda/bin/python3). The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`, with its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| inp, inn | input | differential voltage, common mode 1.65 V, 200 mVpp differential full scale |
| lpp, lpn | output | LPF currents, sinking, class AB, 36 uA peak differential at the small-signal scale; a full-scale tone gives 1.0 to 2.0 dB less, because the class-AB chain compresses |
| hpp, hpn | output | HPF currents at one quarter of the LPF scale, sinking |
| trim4 to trim0 | input | static trim code, VDD-level CMOS, code 0 slowest, trim4 the MSB |

Each output pin expects the converter input, 4 kohm to 1.65 V in parallel with 1 pF. At 1 MHz and code 16 the small-signal scale is 35.6, 32.5 and 36.7 uA peak differential at tt, slow_cold and fast_hot, and the 200 mVpp tone gives a fundamental of 30.7, 25.8 and 32.8 uA (the run of 14393a6 above: the noise bench's signal_ua and the Fourier report in the thd bench's log; datasheet, converter interface).

The converter's reference vocm must not rise ahead of VDD: while VDD is low the npn cascodes of output_mirror and hpf_output carry no current and the load holds their collectors at vocm, so a vocm of 1.65 V ahead of VDD would put about 1.65 V across them, above the specification's 1.5 V limit. vocm may rise together with VDD, as the power-up rows do, and the inputs may sit at 1.65 V from the start.

The outputs are class AB, so the common mode of each pair moves at twice the signal frequency (about 20 mV at full scale). The converter must reject common mode by at least 41 dB at 2 MHz to keep that term 10 dB under the THD limit. With the two LPF load halves 1% apart in impedance, the full-scale 1 MHz tone gives an LPF HD2 of -54.8 dB at tt and -55.1 dB at slow_cold and fast_hot (benches/mismatch.sp in the run of 14393a6, load_mismatch_hd2).

## Trim

The code is found on the tester at 27 C and 3.3 V. With a 4.6 MHz tone of 2 mVpp differential and a DC reference applied, the trim pins are searched bit by bit from the MSB for the highest code whose LPF gain at 4.6 MHz lies more than 3 dB under its DC gain, and then the nearer of that code and the next one to -3 dB is kept. The cutoff and stopband rows use that code, held fixed over supply and temperature. The testbenches do the same search with .ac (`measure/trimmed.py`), one operating point a run. The tone is kept 32 dB under full scale because a full-scale tone at the cutoff compresses the class-AB chain by 2 to 4 dB (`benches/full_scale.sp`), which would set the cutoff about 10% high.

## Model

model/foslogfilter.sv is a real-number SystemVerilog model of the five states, with the trim code and the temperature as inputs, run in Icarus. Each integrator is a state with gain I_A,k / (C n V_T) and its loss, fed by the input transconductance and the pickoff copies. The model bench takes every parameter from block runs at the corner under test, compares the model's LPF -3 dB point with the transistors' (model_cutoff), and runs the tester's search on the model and its code on the transistors (trim_by_model). The filter has no on-chip logic, because the trim code is static pins set by the tester. There is therefore no OpenROAD flow and no logic fault.

## Layout

`integrator_core` is the one drawn block: the common-centroid array of the 128 loop units (Q1 and Q2 of both halves, 32 unit npn13G2 each) inside a ring of 52 dummy cells (the kit cell without emitter window, heat marker and contacts), with its two 5 pF capacitors split into four cap_cmim units a side over the array. `make gds` writes `build/gds/integrator_core.gds` and `make png` renders `doc/integrator_core.png`. Every whole-filter row simulates the core as Magic extracts it from that GDS, with the schematic's selft = 0 put on each unit by `make extracted`, because a layout cannot carry that parameter and the kit's default self-heating gave ngspice NaN at slow_cold (design notes, operating point). `signoff/integrator_core.toml` signs the block off on its own.

| Figure | Value |
|---|---|
| width, height | 136.0 um, 73.5 um |
| area (LVS, integrator_core.area_um2) | 9996 um² |
| wiring capacitance (pex) | 440.2 fF |
| core_unity_gain at tt, slow_cold, fast_hot (3.45 to 5.75 MHz) | 4.096, 3.766, 4.472 MHz |

The figures come from `signoff run signoff/integrator_core.toml` at commit 54295c9 on the extracted core, which ended in SIGNOFF PASS with zero DRC violations and an LVS match. On the extracted core the taps bench at tt gives an HPF corner of 4.45 MHz against 4.60 MHz on the schematic (design notes, integrator core layout).

## Documents

- doc/datasheet.rst: the [datasheet](doc/datasheet.rst), with ports, operating conditions, electrical characteristics at every corner, the trim procedure, the converter interface and the main curves
- doc/blocks.rst: block ports and nominal currents
- doc/design_notes.rst: sizes, design failures with cause and fix, and every attempt at a missed row
- doc/design_review.rst: the review findings and the runs that cover them
