# foslogfilter

foslogfilter is a fully differential, log-domain, fifth-order Butterworth anti-alias filter macro in IHP SG13G2 for a motor-drive current-sense chip. It sits between the shunt amplifier and a 20 MS/s converter, takes a differential voltage and delivers simultaneous low-pass and high-pass current outputs. Its 4.6 MHz cutoff is trimmed in production by a 5-bit code, on a 3.0 to 3.6 V supply from -40 to 125 C. Five modified Seevinck class-AB integrators on npn13G2 translinear loops, each with two grounded 5 pF cap_cmim and no resistors, form a follow-the-leader feedback filter.

```
 inp, inn ──► input_stage ──► summing node ◄── feedback copies, crossed, 1/s_k ──────────────┐
 (50 ohm)    (rppd-degenerated  │                                                              │
              npn pair, fold)   ├─► int1 ─► pickoff ─► int2 ─► pickoff ─► ... ─► int5 ─► pickoff ─► output_mirror ─► lpp, lpn
                                └─► hpf_output (quarter-scale replica of the int1 input) ──────────────────────────► hpp, hpn
 trim4..trim0 ─► trim_dac ◄── ptat_bias ──► cascode biases
                   └─► I_A and I_X of each integrator half
```

## Results

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| cutoff_trimmed, 8 samples, -40 and 125 C | 4.37 to 4.83 MHz | 4.42 to 4.77 | 4.29 to 4.74 | no operating point | open |
| trim_monotonic, trim_step | 1, at most 3% | no value | no value | 1, 2.94% | open |
| trim_span_down, trim_span_up | at least 25% each | no value | no value | 32.2%, 30.2% | open |
| lpf_stopband at 18.4 MHz | at least 45 dB | 59.6 | 58.9 | 60.3 | met |
| hpf_stopband at 1.15 MHz | at least 45 dB | 60.5 | 61.5 | 59.8 | met |
| thd at 1 MHz, 200 mVpp | at most -46 dB | -35.8 | -34.8 | -37.6 | open |
| dynamic_range, an estimate from .noise | at least 60 dB | 54.2 | 55.5 | 52.9 | open |
| supply_current | at most 1 mA | 0.975 | | | met |
| startup | at most 5 us | 0 | 0 | 0 | met |
| npn_vce | at most 1.5 V | 1.13 | 1.18 | 1.16 | met |
| filter_typical, filter_corners | at least 40 dB | 62.1 (a) | 69.7 (a) | 53.5 (a) | met |
| step_overshoot | at most 20% | 10.1 (a) | 8.8 | 12.2 | met |
| model_cutoff, trim_by_model | 2%, 4.37 to 4.83 MHz | | | | not built |
| hpf_cutoff, bpf1_peak to bpf4_peak (reported) | | 4.60; 5.28, 4.77, 4.40, 4.01 MHz | | | |
| LPF offset at code 16 (taps bench) | | 0.27 uA | -0.001 uA | 0.000 uA | |

Every figure in this table is from the schematic. The figures come from `signoff run signoff/foslogfilter.toml` at commit cdf2656, except those marked (a), which come from `signoff sim signoff/foslogfilter.toml function step` at each corner after the two-tone window and the operating-point options of those decks were corrected. In that run the function bench gave no value at any corner and the step bench none at tt. "No value" means that the run did not converge (design notes, design failures). Every open row stands in `signoff/pending`.

The project adds rows of its own in `signoff/foslogfilter.toml`. Their figures are from the schematic, made by `signoff sim signoff/foslogfilter.toml BENCH --corner CORNER` at commit 23dc433 (the mismatch bench at commit ef9899c, the trim_tone bench at commit 8abcc97), the offset row with `--samples 8` at tt only. In a full run the offset row runs the taps bench on the 8 fixed seeds at every corner.

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| trim_tone_gain, 200 mVpp at 4.6 MHz against .ac | at most 0.1 dB | 4.04 | 3.53 | 3.42 | open |
| int1_floor_two_tone, smallest integrator 1 input | at least 10 uA | 56.2 | 36.9 | 89.4 | met |
| int1_floor_step, smallest integrator 1 input | at least 10 uA | 57.4 | 38.4 | 90.1 | met |
| load_mismatch_hd2, load_mismatch_thd, lpn load 1% high (reported) | | -56.1, -35.7 dB | -56.2, -34.8 dB | -56.1, -37.5 dB | |
| lpf_offset, 8 samples (reported) | | -5.45 to 10.76 uA, sigma 5.6 | not run | not run | |
| hpf_passband_peak, its frequency, hpf_passband_end (reported) | | 4.53 dB at 8.93 MHz, -8.07 dB | 4.89 dB at 7.94 MHz, -8.54 dB | 4.21 dB at 10.22 MHz, -7.72 dB | |

`.ci/run` on a fresh clone of commit b561c7c took 46 minutes on 8 cores and ended in SIGNOFF OPEN, with 8 of the 17 rows met and every other item in the pending list. The spec check took 38 minutes of it, most of them in trim searches and trim sweeps that lose their operating point and run to their time bounds.

## Commands

| Command | What it does |
|---|---|
| `make main` | the typical-corner benches of the whole filter, one after another, with `signoff sim`; each prints its figures and leaves `spec/table.md` |
| `make test` | what CI runs: the unit tests of the measurement code, then `signoff run` on every configuration in `signoff/`, then the pending list |

`make gds` draws the integrator core, which `make test` and `make signoff` do first, and `make png` renders its picture. `make blocks` runs the block testbenches (benches/blocks.toml) at the typical corner, and `make sweeps` runs the 32-code trim sweep at every corner.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, Python 3 and pytest (`.ci/run` installs pytest). The layout needs KLayout and a Python with its `klayout` module (`PYTHON_EXE`, by default /opt/eda/bin/python3). The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in `signoff/pending`, with its reason.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | |
| inp, inn | input | differential voltage, common mode 1.65 V, 200 mVpp differential full scale |
| lpp, lpn | output | LPF currents, sinking, class AB, 36 uA peak differential at full scale |
| hpp, hpn | output | HPF currents at one quarter of the LPF scale, sinking |
| trim4 to trim0 | input | static trim code, VDD-level CMOS, code 0 slowest, trim4 the MSB |

Each output pin expects the converter input, 4 kohm to 1.65 V in parallel with 1 pF. The outputs are class AB, so the common mode of each pair moves at twice the signal frequency (about 20 mV at full scale). The converter must reject common mode by at least 41 dB at 2 MHz to keep that term 10 dB under the THD limit.

## Trim

The code is found on the tester at 27 C and 3.3 V. With a 4.6 MHz tone and a DC reference applied, the trim pins are searched bit by bit from the MSB for the highest code whose LPF gain at 4.6 MHz lies more than 3 dB under its DC gain, and then the nearer of that code and the next one to -3 dB is kept. The cutoff and stopband rows use that code, held fixed over supply and temperature. The testbenches do the same search with .ac (`measure/trimmed.py`). The tester applies the tone at full scale, 200 mVpp differential. At that level every tap of the filter lies 2 to 4 dB under its .ac gain at 4.6 MHz (`benches/trim_tone.sp`), so a trim with that tone would set the cutoff roughly 10% high (an estimate from the LPF figure and the 0.217 dB per 1% slope of the response at its -3 dB point) until that compression is removed or the tone is made smaller (a 6 mVpp tone leaves 0.08 dB in a hand run of the same deck at tt).

## Layout

`integrator_core` is the one drawn block: the common-centroid array of the 128 loop units (Q1 and Q2 of both halves, 32 unit npn13G2 each) inside a ring of 52 dummies, with its two 5 pF capacitors split into four cap_cmim units a side over the array. `make gds` writes `build/gds/integrator_core.gds` and `make png` renders `doc/integrator_core.png`. Every whole-filter row simulates the core as Magic extracts it from that GDS, and `signoff/integrator_core.toml` signs the block off on its own.

| Figure | Value |
|---|---|
| width, height | 136.0 um, 73.5 um |
| area (LVS, integrator_core.area_um2) | 9996 um² |
| wiring capacitance (pex) | 440.2 fF |
| core_unity_gain at tt, slow_cold, fast_hot (3.45 to 5.75 MHz) | 4.096, 3.766, 4.472 MHz |

The figures come from `signoff run signoff/integrator_core.toml` at commit 54295c9 on the extracted core, which ended in SIGNOFF PASS with zero DRC violations and an LVS match. On the extracted core the taps bench at tt gives an HPF corner of 4.45 MHz against 4.60 MHz on the schematic (design notes, integrator core layout).

## Documents

- doc/blocks.rst: block ports and nominal currents
- doc/design_notes.rst: sizes, design failures with cause and fix, and every attempt at a missed row
- doc/design_review.rst: the review findings and the runs that cover them
