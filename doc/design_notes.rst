Design notes
============

These notes record how each block was sized, every design failure met on the
way with its cause and fix, and each attempt at a row that is still missed.
Figures come from ngspice runs of the schematic at the typical corner (tt,
3.3 V, 27 C) unless a corner is named. The run is named beside each table.

Integrator
----------

Each half of ``integrator`` is a modified Seevinck translinear loop after
Fares, "Log-domain electronically-tuneable fully differential high order
multi-function filter", section 3 (equations 5 to 11). For the half p:

* Q1p is a diode at the input node ``inp`` (one VBE) and carries the input
  current. trim_dac sinks I_A from the same node.
* Q2p is a diode on top of Q1p at the node ``iap`` (two VBE) and carries the
  I_A that trim_dac sources there.
* Q4p follows ``iap`` down onto the capacitor node ``ixp``, where a grounded
  5 pF cap_cmim integrates and I_X is sourced. Its collector reaches vdd through
  an hv NMOS cascode on ``vcas2``.
* Q3p is the output device, with its base on ``ixp`` and its collector on
  ``outp``. Q5p is its cross copy, which sinks the same current from the other
  capacitor node ``ixn``.

Loop p then gives I_in,p I_A = I_o,p (I_o,n + i_C + I_X + 2 I_o,p / beta), and
the difference of the halves is

   I_do / I_di = (I_A / (C V_T)) / (s + I_X,net / (C V_T))

with I_X,net = I_X + (2 / beta)(I_o,p + I_o,n). The base currents add loss, so
I_X is sourced into the capacitor nodes. There are no resistors in the cell.

``integrator_core`` is the leaf that will be drawn: Q1 and Q2 of both halves
and the two capacitors. Every loop device is 32 separate npn13G2 units of
Nx = 1, because the kit draws a 10% area sigma for every instance whatever its
Nx, so only separate instances average. Nx = 1 keeps the junction capacitance
per unit lowest. Self-heating is switched off (selft = 0) on every unit: it is
negligible at these currents and stalls the solver at zero current. The unit
instances are written by ``scripts/integrator_cells.py``.

.. list-table:: Stage operating points, integrator testbench at each stage's currents
   :header-rows: 1

   * - Stage
     - I_A (uA)
     - I_X / I_A
     - total (uA)
     - unity gain (MHz)
     - excess phase at 4.6 MHz (deg)
   * - 1
     - 48.4
     - 0.29%
     - 285.6
     - 53.5
     - -1.2
   * - 2
     - 12.1
     - 0.33%
     - 72.2
     - 13.4
     - -3.4
   * - 3
     - 3.74
     - 0.46%
     - 26.6
     - 4.15
     - -7.5
   * - 4
     - 2.31
     - 0.50%
     - 18.0
     - 2.56
     - -10.5
   * - 5
     - 1.16
     - 0.63%
     - 10.3
     - 1.29
     - -17.4

These figures were taken with the first node scale of 4 (I_A,1 = 48.4 uA),
before the phase-lead replica below was added and before I_X was lowered. The
measured base-current loss is 0.15% to 0.93% of I_A, below the 4 sqrt(r) / beta
estimate, because beta at these current densities is higher than the card's
figure.

I_X was first set per stage so that the net loss at -40 C and at 125 C was
equal and opposite, which left each integrator slightly unlossy at 27 C and
more so at -40 C, where beta is highest. A pole in the right half plane in
every stage made the operating point of the whole filter hard to find (see the
design failures). I_X is now 0.13%, 0.15%, 0.19%, 0.25% and 0.25% of I_A for
stages 1 to 5, under half of each stage's base-current loss at 27 C, so every
integrator stays lossy. The loss this leaves is below 0.5% of each stage's
unity-gain frequency, which moves the response near cutoff by less than the
trim step.

.. list-table:: benches/integrator.sp, third stage (I_A = 3.74 uA)
   :header-rows: 1

   * - Corner
     - unity gain at -40 / 27 / 125 C (MHz)
     - loss at -40 / 27 / 125 C (kHz)
   * - tt
     - 4.209 / 4.148 / 4.055
     - -8.9 / -1.7 / +8.5
   * - slow_cold
     - 3.811 / 3.747 / 3.654
     - -1.6 / +9.8 / +25.1
   * - fast_hot
     - 4.690 / 4.628 / 4.532
     - -14.7 / -10.3 / -4.2

A negative loss is a pole in the right half plane, which is harmless inside the
filter loop. The unity-gain frequency is 9% to 10% below I_A / (2 pi C V_T) at
every stage: the junctions of the 64 output and copy units add about 0.4 pF to
each capacitor node, and the card's ideality is 1.018. trim_dac lifts every I_A
by 5% (a 42-finger master diode against 44-finger copies), which puts the
nominal die near code 16. A 10% lift would have centred it at code 14 but took
the supply to 1.016 mA. With PTAT bias the
unity-gain frequency falls by 3.6% from -40 to 125 C, which the cutoff
budget's 0.8% line for base current and ideality does not cover. The
trimmed-cutoff runs below show what is left of it in the whole filter.

The loop devices give the input-referred shot noise 2 q I_in (1 + r + 2 sqrt(r))
per half, with r = I_in / I_A. Q3 and Q4 each add a full sqrt(r) term, one
more than the plan's formula (benches/int1_noise.sp, see the design review).

Excess phase and the phase-lead replica
---------------------------------------

The first whole-filter run peaked by 7.7 dB near 3.4 MHz (LPF .ac, tt, code 16)
and its step overshot by 41%. The cause is excess phase. The loop nodes of
each integrator (the two-VBE node above all) and the pickoff mirror each add a
pole, and in a follow-the-leader structure their phases add up along the
chain: about 55 degrees at 4.6 MHz over the five stages. Stage 5 is the worst,
because its small I_A puts its two-VBE pole near 21 MHz. A model of the
feedback structure with one pole per stage fitted to those phases reproduced
the peaking (8.1 dB). Halving the unit count or narrowing the pickoff units
still left more than 2 dB of peaking in that model, and predistorting the b_k
alone could not flatten it.

The fix is a zero in every integrator. A replica npn13G2 with its base on the
input diode copies ``lead / 32`` of the input current onto the output
collector. The stage then becomes b_k w_c / s + k, whose zero cancels the
parasitic pole. For the two-VBE node alone the right k is C_T / C, a ratio of
junction to MIM capacitance, so it does not move with the stage current and
moves little over the corners (the hbt and cap corners shift both the same
way). The replica is two instances of Nx = lead / 2 per half, outside the
drawn core. The lead values were set on the whole filter from the model fitted
to these runs:

.. list-table:: LPF .ac of the whole filter at tt, code 16, lead per stage
   :header-rows: 1

   * - lead, stages 1 to 5
     - -3 dB (MHz)
     - peaking (dB)
     - largest shape error against Butterworth (dB)
     - supply (mA)
   * - none
     - 4.84
     - 7.7
     - (peaking)
     - 0.864
   * - 2, 2, 2, 2, 2
     - 4.84
     - 3.39
     - 8.5
     - 0.902
   * - 10, 8, 5, 4, 4
     - 4.32
     - 0
     - 0.43
     - 1.046
   * - 6, 8, 5, 4, 4
     - 4.36
     - 0
     - 0.29
     - 0.996
   * - 4, 6, 5, 4, 4
     - 4.45
     - 0
     - 0.75
     - 0.962
   * - 2, 4, 5, 4, 4
     - 4.55
     - 0
     - 1.48
     - 0.931

The replica also adds ``lead / 32`` of the input common mode to every copy
downstream, so stage 1 costs most. The chosen set is 4, 6, 5, 4, 4, which
keeps the supply under 1 mA. The step overshoot fell from 41% to 9.2%. The
first node scale was then lowered from 4 to 3 and the trim centre lifted by 5%
(next section), after which the same set gives a -3 dB point of 4.60 MHz at
code 16, 0.01 dB of peaking, a largest shape error of 0.52 dB and 0.975 mA
(the same .ac testbench).

Signal path
-----------

**input_stage.** The npn pair (Nx = 2 per half) runs at 60 uA per half on
2.35 kohm of rppd per emitter. The gate of its hv NMOS cascodes is taken from
the tail node through a 148 kohm rppd and a diode-connected hv NMOS at the
cascode's current density, so the pair VCE is the difference of two rppd drops
and stays near 0.44 V at every corner although the base sits at the fixed
vicm. The fold is a 1:1 hv PMOS mirror with 5 kohm of rppd in each source.
Each summing node has a 42 uA hv NMOS sink degenerated by 0.3 V of rppd, and
the 124 uA tail is mirrored from the same 10 uA master fed by ibias.

.. list-table:: benches/input_stage.sp
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - transconductance, differential (uA/V)
     - 352
     - 339
     - 358
   * - output common mode per half (uA)
     - 18.1
     - 17.4
     - 19.1
   * - HD3 at 1 MHz, 200 mVpp (dB)
     - -57.7
     - -60.8
     - -54.8
   * - pair VCE, smallest and largest (V)
     - 0.38, 0.50
     - 0.39, 0.52
     - 0.36, 0.49
   * - noise at the summing node, 1 MHz, differential (pA/sqrt(Hz))
     - 5.1
     - 4.4
     - 5.9
   * - VDD current (uA)
     - 242
     - 239
     - 245

**pickoff.** An hv NMOS cascode on vcas1 holds the integrator collector near
1.0 V and feeds a wide-swing hv PMOS mirror. The input side has ``ratio``
units of 36 um / 0.5 um for the mirror device and its cascode, and each copy
is one unit of each. The cascode gate comes from a weak PMOS diode and a long
hv NMOS sink driven from vcas1 (about 0.5 uA), so mirror and copies share one
VSD of about 0.4 V and do not follow the supply or the load. The 36 um unit
holds 0.15 V of overdrive at stage 5's 36 uA peak at 1 MHz.

The table was taken with ratio 4 for stage 1, before the first node scale
became 3.

.. list-table:: benches/pickoff.sp, tt
   :header-rows: 1

   * - Stage
     - ratio
     - quiescent (uA)
     - copy error
     - pole (MHz)
     - overdrive at the 1 MHz peak (V)
   * - 1
     - 4
     - 47
     - 0.09%
     - 168
     - 0.05
   * - 2
     - 2
     - 12
     - 0.08%
     - 88
     - 0.01
   * - 3
     - 1
     - 4.7
     - 0.08%
     - 54
     - 0.04
   * - 4
     - 1
     - 3.3
     - 0.08%
     - 42
     - 0.11
   * - 5
     - 1
     - 2.0
     - 0.09%
     - 29
     - 0.14

At the 4.6 MHz full-scale peaks (336, 267, 133, 82 and 26 uA) the diode
overdrive reaches 0.26 to 0.40 V at tt and 0.63 V for stages 2 and 3 at
fast_hot. The mirror devices then run in triode with the same VSD, so the
copies still match, and the integrator collector falls from 1.0 V to 0.77 V at
worst (ff, 125 C, 3.0 V), 0.18 V above its base.

**output_mirror and hpf_output.** The output mirror is a two-unit npn mirror
with an npn cascode whose base sits on its stacked input diodes. Its ratio is
0.993 to 0.996 from 0.11 uA to 36 uA, and the lowest LPF pin is 1.50 V. The HPF
output is eight unit npn13G2 per half on the summing nodes with an Nx = 2 npn
cascode on vbcas, and gives 0.2493 of the summing-node current.

Bias and trim
-------------

**ptat_bias.** Eight npn13G2 units form the diode side and 64 the wide side of
a delta-VBE cell without an amplifier, each unit a separate instance, so the
area term of the untrimmed spread is about 1.8% instead of the 2.55% of a 4:32
core. The resistor is rppd (1 um by 36.1 um, 9.35 kohm) in series with rhigh
(4 um by 4.45 um, 1.58 kohm), 10.93 kohm in all at 27 C, for 5 uA per side.
An hv NMOS diode on the diode side sets the gate of the cascode on the wide
side, which holds both collectors at one VBE, and the hv PMOS mirror is a
wide-swing cascode whose gate branch runs on eight diode-side units at 5 uA.
Start-up is a weak hv PMOS pull-up (below 0.4 uA at every corner) on a sense
node that two diode-side npn units pull down once the core conducts. While
the core is off, an hv NMOS follower from that node injects into the diode
side. The two sense units pull through an hv NMOS cascode whose gate is the
core's cascode gate, so their collectors stay a VGS under that gate, near one
VBE, while the pull-up holds the sense node at vdd. While trim_dac's hold output is
high, an hv NMOS holds vcas1 one VBE up and an hv PMOS holds vcas2 on vbcas
(power-up, below).

The card's ideality drifts by tnf = 1.5e-4 per K, and the delta-VBE of the
core carries the same n(T). The integrator's gain goes as I_A / (n V_T), so the
resistor must leave n(T) in I_A rather than make I_A / V_T flat. rhigh has a
negative temperature coefficient (+16% at -40 C, -21% at 125 C) against the
rppd's (-0.9% and +2.0%), and a 14.5% rhigh share gives I_A / (n V_T) a rise of
1.3% at 125 C and a fall of 1.5% at -40 C at tt, which also covers the
integrator's own drift from its junction capacitance and base currents. The
first circuit's 1.6% share made I_A / V_T flat and left the ideality drift in
the cutoff (about 4% from -40 to 125 C on the whole filter). rhigh is a 4 um by
4.45 um body, large enough that its own mismatch stays small against the 5%
budget.

.. list-table:: benches/bias.sp, change of I_A / (n V_T) from 27 C, schematic
   :header-rows: 1

   * - Corner
     - iref at 27 / -40 / 125 C (uA)
     - change at -40 / 125 C
   * - tt
     - 10.03 / 7.60 / 13.68
     - -1.48% / +1.33%
   * - slow_cold
     - 8.92 / 6.75 / 12.19
     - -1.61% / +1.53%
   * - fast_hot
     - 11.42 / 8.67 / 15.52
     - -1.23% / +0.97%
   * - ff, 3.0 V
     - 11.42 / 8.67 / 15.52
     - -1.23% / +0.97%
   * - ff with wcs passives, 3.3 V
     - 8.97 / 6.77 / 12.29
     - -1.83% / +1.81%
   * - ss with bcs passives, 3.3 V
     - 11.36 / 8.65 / 15.40
     - -1.01% / +0.68%

The figures come from ``signoff sim benches/blocks.toml bias`` at each corner
(the last three rows from the crossings in benches/blocks.toml), run at the
commit that merged the third attempt at the signal levels.

A 16:128 core with a four-unit sense device was tried first. It lost the whole
filter's operating point at tt and slow_cold (no state from ngspice's own
guess, and a power-up transient that stopped on a time step too small in the
core), while the same core with one sense unit or the 4:32 core converged. The
8:64 core with two sense units converges at every corner and still turns the
injector off at ff, -40 C and 3.6 V (design failures).

The start-up testbench (the startup row) takes its expected current from the
PTAT law on a replica of the same kit resistors in the same run, times the last
entry into the 10% band and prints 1000 when the final current is outside it.
The core enters the band at 59, 81 and 48 us at tt, slow_cold and fast_hot,
before the reference time, so the figure is 0. With the injector removed in a
copy of the cell the core stays off at tt and slow_cold (1000). At fast_hot
junction leakage starts it near 97 us and the transient then stops on a time
step too small, which is also no pass.

**trim_dac.** iref feeds a diode of 40 hv NMOS units. The master current is 36
fixed units plus 16, 8, 4, 2 and 1 switched units, each with its own hv NMOS
switch, the fixed ones held on so that every unit sees the same drain. The
master drives a 42-finger hv PMOS diode whose 44-finger copy feeds the sink
mirror and whose copies of 126, 42, 13, 8 and 4 fingers source I_A, and a
44-finger NMOS mirror sinks the same ratios. I_X is taken from one NMOS finger
into a 200-finger PMOS diode, and its copies of 33, 13, 5, 4 and 2 fingers give
the I_X / I_A ratios of the integrator section.

The I_A sources hang on a degenerated PMOS diode fed from the master through
an NMOS mirror, and the I_A sinks on a degenerated NMOS diode fed by a copy of
that source diode, so the sinks follow the sources when the supply comes up.
A replica of nine source fingers against a stage 3 sink replica drives the
hold output, which stays high until the sinks carry about 70% of their
current. A weak pull-up and a 10 um by 10 um cap_cmim to vdd hold it high
while neither side conducts (power-up, below).

.. list-table:: benches/trim_dac.sp, ptat_bias as the reference
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - I_A,1 and I_A,3 at code 14 (uA)
     - 48.7, 3.77
     - 34.2, 2.64
     - 72.0, 5.57
   * - largest and smallest step
     - 2.78%, 1.51%
     - 2.78%, 1.51%
     - 2.77%, 1.51%
   * - span from code 16, down and up
     - 30.7%, 28.8%
     - 30.7%, 28.8%
     - 30.7%, 28.7%
   * - own supply current at code 14 (uA)
     - 25.8
     - 18.1
     - 38.1

That testbench was run with the first design of the cell: a 44-finger master,
168 fingers for I_A,1 and a common I_X ratio of 1%.

Power-up
--------

The power-up benches (measure/power_up.py) start the whole filter from a dead
supply. VDD, the converter's reference vocm and the trim pins at code 16 rise
together from 0 V, linearly over 100 us (power_up) or 1 us (power_up_fast), and
are then held for 20 us. The inputs sit at vicm through 50 ohm and every output
pin carries the converter load. Every collector and emitter of the 1,736
npn13G2 units is saved, and the bench prints the largest VCE over the run and
the device that reaches it. A run that does not end with the filter running
(the start-up injector on, or a class-AB loop at zero current) fails.

The filter comes up in this order:

#. Before the PTAT core starts, a 10 um by 10 um cap_cmim from vdd lifts
   vbcas to 2 VBE on a fast ramp, so the HPF cascodes keep their VCE while
   vocm is already up. On a slow ramp vocm is still low when the core starts.
   The start-up sense units sit under their cascode, near one VBE.
#. The core starts and trim_dac's master follows. The I_A sources come up
   first and the sinks after them, so every integrator input is fed while
   its sink is still off and every capacitor node charges.
#. trim_dac's hold output stays high until the sinks carry about 70% of
   their current. Meanwhile ptat_bias holds vcas1 one VBE up, which turns the
   pickoff cascodes off, and vcas2 on vbcas, which keeps the follower
   collectors near 0.7 V at slow_cold.
#. hold falls, the cascode biases rise over the charged loops, and the
   sinks settle.

In a run of the fast-ramp deck at slow_cold with more nodes saved (outside
the benches, working tree before the first commit of this change), the core
ran 0.7 us after VDD reached 3.0 V, hold fell about 11 us later and every
node had settled 13 us after VDD reached 3.0 V. The bench's 20 us hold covers
that.

.. list-table:: Largest npn13G2 VCE during power-up (V), schematic with the extracted core
   :header-rows: 1

   * - Ramp, corner
     - circuit of commit 45d39bc
     - present circuit
   * - 1 us, tt
     - 2.497, start-up sense units
     - 1.372, integrator 5 outputs
   * - 1 us, slow_cold
     - 2.722, start-up sense units
     - 1.433, integrator 5 outputs
   * - 1 us, fast_hot
     - 2.101, start-up sense units
     - 1.301, output mirror cascode
   * - 100 us, tt
     - 1.897, start-up sense units
     - 1.220, integrator 2 outputs
   * - 100 us, slow_cold
     - 2.373, start-up sense units
     - 1.422, integrator 3 outputs
   * - 100 us, fast_hot
     - 1.126, start-up sense units
     - 1.101, HPF cascode

The figures of both circuits come from ``signoff sim signoff/foslogfilter.toml
power_up`` and ``power_up_fast`` at each corner, the older one on a work tree of
commit 45d39bc with the power-up bench added. In the old circuit the start-up
sense units carried the whole supply until the core ran. vcas2 and vcas1 rose
as soon as the bias ran, while trim_dac brought its sinks up before its
sources, so every integrator input was drawn to ground and the capacitor nodes
stayed near 0 V for about 10 us under follower collectors at 1.8 V.

The fresh-clone CI run of commit 446f036 gives the present circuit's rows.
Every row that held before still holds. The listed misses moved as follows,
against the run of commit 5ea04c0. thd is -36.890, -40.483 and -33.847 dB at
tt, slow_cold and fast_hot, against -36.891, -40.487 and -33.850 dB before, so
it is at most 0.004 dB higher. The sink copy puts the sink drop within 0.08%
of the earlier netlist's, and the rest of the step was not traced.
dynamic_range is 60.65, 62.66 and 58.02 dB, the same to 0.01 dB.
cutoff_trimmed has 3 of its 48 figures outside the limit, from 4.224 to
4.777 MHz, against 5 from 4.03 to 5.08 MHz before, on other mismatch draws
(missed rows).

Three steps of the mend did not hold and were replaced:

* A series switch in the vcas2 branch on the gate of the I_A sources let
  vcas2 up when the sources carried 5% of their current, and the follower of
  integrator 5 reached 1.80 V at slow_cold on the fast ramp.
* With the sinks after the sources and only vcas2 held, the output devices of
  integrator 5 reached 1.49 V while their current was near zero under the
  pickoff cascodes, and the HPF cascode 1.63 V before the core started.
* vcas1 held by an hv PMOS sat at 1.55 V through its body effect, so the
  pickoffs ran during the hold and fed the sources' excess back as common
  mode (feedback copies at 138 uA); the transient stopped on a time step too
  small at 7.5 us.
* An always-on 1 uA pull-up on vbcas held the HPF cascodes but raised vbcas
  and vcas2 by 10 mV in operation, and a follower from the start-up sense
  node into vbcas came up too late on the fast ramp (1.64 V on the HPF
  cascode at tt and fast_hot). The cap_cmim replaced both.
* The copy that feeds the sink diode runs at 0.4 V more VSD than the source
  diode, so the first cut made every sink 0.25% stronger than before, which
  lowered the loop currents of integrator 5 by about 1% and cost 0.04 dB of
  THD at slow_cold (-40.449 against -40.487 dB). Its source resistor is
  0.7 um longer, which puts the sink drop within 0.08% of the earlier netlist's
  at every corner (operating points of the thd deck).

Operating point
---------------

The whole filter has about 3,900 nodes and 1,500 npn13G2 units, and ngspice
finds its operating point from its own guess at some temperatures, supplies
and codes and not at others. Small changes of the netlist move the cases that
fail. Every whole-filter run therefore ends after Newton and gmin stepping
(``optran 1 1 0 0 0 0``; until commit 5e86ded source stepping as well), so that
a lost operating point fails its bench at once and leaves its ngspice log in
the run folder. No search or
sweep has a bound in seconds. Signoff's ``minutes`` stays as a safety net.

Each command bench runs one operating point a deck. The temperature and supply
of the condition are written into the deck's header (``.temp`` and
``.param vdd``) rather than set with ``option temp`` and ``alter``, because
ngspice converges on this netlist far more often at a temperature that is set
when the deck is read. Every deck starts from the generated ``.nodeset`` of its
corner and condition, and a deck that does not converge from it is run once
more from ngspice's own guess. A mismatch sample takes the other order,
because its class-AB splits sit too far from the nominal die's. Where neither
start converges and the run has reached a state of the same die before (the
search and the sweep step from code to code), it walks to the new code,
temperature and supply in four steps from that state, each starting from the
one before.

Most lost operating points had one cause in the end. A switched-off unit of
trim_dac left its drain with no path but the off switch and its own mirror
device, so that node floated, and a code change moved such nodes by volts.
From the code 16 state, code 15 and code 8 found no operating point even with
gmin stepping, while code 12 needed it. Each bit unit now has an hv PMOS that
steers its current to vdd while the bit is low, and every code then converges
from the nominal nodeset by Newton alone.

The nodesets are generated by ``make nodeset`` (scripts/nodeset.py) into
benches/nodeset/, one file for each corner at 27 C and 3.3 V (the tester's
condition), at the corner's own temperature and supply, and at the other end
of the temperature range at the corner's supply. They hold the 217 to 249
nodes of the blocks and of the integrator level, not the inner nodes of the
kit devices or of the drawn core. benches/nodeset.sp picks the corner's own
file for a deck run on its own by the supply, the one corner figure that a
deck can read when it is read.

In the fresh-clone CI run of commit df89218 the whole-filter benches that were
still plain decks (function, and three of the 24 taps samples) lost their
operating point at tt from that single start, and two command runs lost it in
the analysis that followed a converged ``op``: ngspice prints "Too many
iterations without convergence" there, which the runs did not yet read as a
lost point. Every whole-filter bench is now a command: the plain decks
(function, step, taps, mismatch, trim_tone, full_scale, noise) run through
``python3 -m measure.deck``, which takes the deck's sources and control lines
and runs them at code 16 through the same starts as the searches, and the thd
bench does the same. Where the caller's lines do not converge from the nodeset
of the reached state, they run once more from the start that found it.

The fresh-clone CI run of commit 3e2b595 (82 minutes on a machine shared with
other runs) still gave no trim rows. The sweep at tt ran past its 45-minute
safety net at code 28, because ngspice's own guess went first at every code and
failed at about half of them, each failure taking 45 s to 2.5 minutes. The
noise bench at fast_hot ran past its 10 minutes, because the nodeset of the
reached state lost the point twice before the own guess that had found it was
tried again. At slow_cold and fast_hot the sweep found no operating point at
codes 7 and 6 from any start. Three changes followed: the caller's lines run
first from the start that found the operating point, the start that found a
die's last state goes first for its next run (in a trial sweep at tt, 28 codes
in 25 minutes with one walk, at commit 69d6aa2; the whole sweep took 39 minutes on one thread of a loaded machine and met all four trim rows at tt, monotonic with a largest step of 2.87% and spans of 31.3% down and 28.7% up), and the end
of a 10 us supply ramp at the run's own code is the last start. In the CI run
of commit a00e8b8 code 7 at slow_cold again failed from every other start, and
the ramp failed as well, because its transient first solved an operating point
at the full supply (ngspice takes the source's dc value for it). The ramp now
starts from zero with uic, and on that case it gave a state from which the
code 7 operating point and its .ac converged (a run of measure.filter's
power_up and attempt on the CI run's header, drop at 4.6 MHz -20.2 dB).

With the ramp from zero the sweep at fast_hot gave a value at every code
(``signoff sim signoff/foslogfilter.toml trim --corner fast_hot -j 1`` at
commit c178ef6, one chain of 32 codes, 55 minutes on one thread): 4.1766 MHz at
code 0, 6.2779 MHz at code 16 and 8.391 MHz at code 31, monotonic, largest step
2.82%, spans 33.47% down and 33.66% up, so all four trim rows are met there on
the extracted core. Codes 6 and 17 were found only by the power-up start. The
sweep's band was widened to 12 MHz at that commit, because code 31 at fast_hot
has its -3 dB point above the 8 MHz that the band ended at before.

At slow_cold the same sweep lost the operating point at codes 7, 13, 14, 15,
17 to 21 and beyond from the nodeset and from the walk, and each such code
took 4 to 7 minutes before the power-up start found it (a failed start takes
about 60 s, the power-up about 140 s, a converged start about 4 s); after 87
minutes on one thread it had reached code 24 when the machine was shut down, so
that run gave no figure. The sweep now runs as two chains outward from code 16
(16 up to 31 and 15 down to 0) side by side, each stepping from its own last
state, and signoff's safety net for it is 180 minutes.

The two-chain sweep at slow_cold (``signoff sim signoff/foslogfilter.toml trim
--corner slow_cold -j 1`` at commit 7271bea with the safety net at 180
minutes) ran the down chain to code 0 in 30 minutes. The up chain lost the
operating point at most codes above 16 and found each by the power-up start,
until code 28, which was lost from every start (the corner's nodeset, the state
of code 27, the walk from code 27, whose first step failed, ngspice's own guess,
and the final state of the power-up transient), after 97 minutes, so the run
gave no value.
Read back from its run folder with the sweep's own interpolation, codes 0 to 27
give 2.438 MHz at code 0, 3.551 MHz at code 16 and 4.319 MHz at code 27,
monotonic, largest step 2.90% (code 0 to 1), span down 31.3%. The trim rows
stay pending at slow_cold for this lost point.

Solver options tried at slow_cold on code 17 from the code 16 state, none
adopted: a nodeset of all 10,377 nodes of the code 16 operating point (ngspice
rejects the internal nodes of the OSDI devices, and the point was lost after
gmin and source stepping in 110 s); ``option itl1=1000``; ``gmin=1e-11
gminsteps=20``; ``abstol=1e-10 vntol=1e-5``. ``option rshunt=1e12`` converged
code 17 from two starts (18 s and 27 s) but not code 13 or code 18, and a shunt
on every node changes the circuit, so it was not adopted either.

The cause of the lost points at slow_cold was found at commit 5e86ded. The
last Newton iterate of a lost point was NaN at every node, after ngspice's
message that its temperature limiting function had received NaN. The NaN comes
from the thermal node of the extracted loop units: a layout cannot carry
``selft``, so the 128 units of each extracted core (640 in the filter) had the
kit's default self-heating, where the schematic gives every unit selft = 0.
Four decks that had been lost at slow_cold (code 28 from the settled end of a
walk, from the committed nodeset and from the power-up; code 8 from its walk;
code 7's walk, which could not even solve code 8's own state) were run again
with selft = 0 on the extracted units and nothing else changed. All four
converged, in 6 to 26 s, and code 28 from its walk by Newton alone in 3.8 s.
With the extraction as it was, all four were lost again after 63 to 145 s.
``make extracted`` now writes the extracted core with selft = 0 on every unit
(scripts/extracted_core.py, on the netlist of ``signoff extract``), and every
configuration simulates it through the cell's ``extracted`` key. A unit at
these currents heats by about 0.2 K (20 uW into the card's 11 kK/W at
Nx = 1), so the shift of V_T is under 0.1%.

Three changes to the starts came with it (measure/filter.py). A start at
another code holds the DAC and loop nodes at that code's values while Newton
looks for the new ones. The die is now walked from a converged code to the new
one in a short transient instead. The pins hold the old code at the operating
point, move to the new one over 20 ns through the 1 kohm drivers, and the die
settles for 3 us. Its end state is the nodeset of the new operating point. At
slow_cold the walk from code 16 to 17 took 11 s and left the DAC nodes within
5 mV of the point that then converged in 4 s, where the direct start was lost
after 1.5 to 2.5 minutes. With ``reltol = 1e-4`` in the walk, the transient's
own operating point was lost at code 19 from the state that code had just
reached, so the walk keeps the default. A start that holds the run's own code
and condition writes its state and runs the caller's lines in the same run,
which saves reading the netlist again. Source stepping is off
(``optran 1 1 0 0 0 0``): in the fresh-clone CI run of commit 5e86ded it found
no operating point in any of the 180 runs that tried it, and it took about
half of each lost point's time (a lost point at code 17 at slow_cold: 45 s
without it, 144 s with it).

With these changes the sweep at slow_cold gave a value at every code, and no
code needed a start after the walk. ``signoff sim signoff/foslogfilter.toml
trim --corner slow_cold`` on the working tree after commit 5e86ded, two chains,
took 6.8 minutes. It gave 2.4389 MHz at code 0, 3.5507 MHz at code 16 and
4.5993 MHz at code 31: monotonic, largest step 2.903%, spans 31.31% down and
29.53% up, so all four trim rows are met there. At tt the same tree gave
3.2457, 4.7187 and 6.0786 MHz: monotonic, 2.862%, 31.22% down and 28.82% up.

At fast_hot and 125 C the walk does not help. There every operating point
needs gmin stepping, from ngspice's own guess and from the state of the code
before alike. The last Newton iterate moves the nodes by 40 pV, so the
failing test is a device's own convergence check, not a node. ``abstol`` of
1e-11 and 1e-10, ``gmin`` of 1e-11 and 1e-10, ``pivrel = 1e-2`` and
``itl1 = 400`` did not converge that deck by Newton. KLU refuses a nodeset
("out of memory"), and from ngspice's own guess it still needs gmin stepping.
A code there took about 3 minutes on a loaded machine, and two chains took
70 minutes, so the sweep now runs four chains of eight codes.

The stage decks of the model bench now solve their operating point twice
instead of three times. I_A is read at the first point, before the feeds move
(the second point moved it by 5 parts per million at slow_cold, -40 C,
code 16). The trim_dac deck of the model bench lost four of its six codes at
slow_cold and -40 C from ngspice's own guess once the core had selft = 0. From
the committed starting point, renamed for the deck, it found all six in 7 s,
within 6e-5 of the values that it had found by gmin stepping with
self-heating on. The block decks now start from a state of the whole filter
below 0 C, and from ngspice's own guess above it. At tt and 125 C a stage deck
took 32 s from the whole filter's state and 11 s from its own guess, both by
gmin stepping. ``signoff sim signoff/foslogfilter.toml model --corner
slow_cold`` on the same tree took 25 minutes on one thread, against 63 in the
CI run of commit 5e86ded: model_cutoff 0.58%, trim_by_model 4.587 MHz.

A fresh-clone CI run of commit 4b70b5f took 106 minutes on this machine, and
on a second machine did not finish within its 7200 s (the spec check alone took
5883 s there). Its jobs added up to 29,800 s of ngspice time on eight cores.
Three changes cut that time:

- The walk goes first wherever the die has a state at the same condition and
  another code (measure/filter.py, run_at). In the trimmed runs of that CI at
  tt and fast_hot, 27 C, ngspice's own guess at a new code took 10 to 49 s,
  with gmin stepping in every run, and it was lost in about half of them. The
  walk and the run from its end took 15 s without stepping. In the trim sweep
  at fast_hot, 125 C, each code lost its own guess after about 55 s before the
  walk. Where the only state to walk from is the nominal die's nodeset at
  code 16, the walk still comes after ngspice's own guess: in a trial with it
  first (``signoff sim signoff/foslogfilter.toml trimmed --corner fast_hot``),
  the response at 125 C took 143 s by walking, both runs by gmin stepping,
  where the own guess had found it in 28 s in that CI run. The order of the
  other starts is unchanged, and tests/test_filter.py checks the order with
  stand-ins for the walk and the attempt.
- The model bench runs its decks on three workers, one ngspice thread each:
  the whole filter at 125 C, the tester's search and then the 27 C chain, and
  the chain at -40 C first, then the block sets of each temperature and
  supply. A cold block set waits for the -40 C chain, whose states start it.
  ``signoff sim signoff/foslogfilter.toml model --corner tt`` on the working
  tree after commit 4b70b5f took 8.7 minutes, against 22 minutes in that CI
  run: model_cutoff 0.4853%, trim_by_model 4.627 MHz, the model's code 15 and
  the transistors' code 15. The model fault runs this bench at all three
  corners, with the machine almost to itself.
- The nodesets of slow_cold were rewritten (``make nodeset`` for slow_cold),
  because they dated from the extraction that still had self-heating.

That CI run failed nodeset_agreement at slow_cold with 1161 uV against
1000 uV, and the rewritten nodesets gave 1156 uV. The difference sat at
27 C and 3.3 V in pickoff 5 and the LPF node. ngspice's own guess stopped
with the two halves of pickoff 5 2.2 mV apart, though that circuit is
symmetric and has no mismatch here. The run from the committed nodeset had
them within 1 uV. Newton stops once no node moves by more than reltol of its
value, which is 2.6 mV at 2.6 V with the default 1e-3, so the row measured
where Newton stopped. With reltol = 1e-4 or 1e-5, ngspice's own guess found no
operating point at all. Newton at reltol 1e-5, started from each converged
point, put both on the same state (0.0 uV apart), and the committed start
moved by 6 uV. The nodeset bench now refines both states that way before it
compares them (measure/nodeset.py, refined). A lost refinement fails the
bench. After the change the row gave 0.051 uV at slow_cold and 1.1 uV at
fast_hot (signoff sim of the nodeset bench, working tree after commit
4b70b5f). signoff reads a figure that far under its limit as a possible unit
slip, so the bench names shift_max_uv in ``as_printed``.

The fresh-clone CI run of commit 1bc95a0 on this machine ended in SIGNOFF
OPEN for foslogfilter, with only the three pending rows failing, and in
SIGNOFF PASS for integrator_core. It took 92 minutes (spec 4504 s, faults
903 s against 1842 s before), and some trial runs shared the machine with it.
nodeset_agreement gave 0.051 to 1.1 uV, model_cutoff 1.988% at fast_hot and
trim_by_model 4.542 to 4.627 MHz. The spec check ended with the trim sweep at
fast_hot, the last of its four chains some 50 minutes after it started. The
trimmed runs were no longer the longest part. Four more changes followed:

- The run from a walk's settled state runs the caller's lines alone, and that
  state stands as the state reached (measure/filter.py, attempt). Writing the
  operating point first solved it once more, and at fast_hot and 125 C that
  was one more round of gmin stepping on every code of the trim sweep. Two
  fast_hot dies at 125 C gave the same cutoffs to the last digit printed,
  4.42743 and 4.97604 MHz.
- The trim sweep runs eight chains of four codes. At fast_hot it took
  14.4 minutes (76 CPU minutes) beside the model bench of that corner, and
  gave the same trim rows as the CI run: monotonic, spans 33.46% down and
  33.63% up.
- In the model bench, codes 0 and 31 of each temperature are walked from the
  state of code 16 side by side, on four workers. Before, code 31 walked from
  code 0. ``signoff sim signoff/foslogfilter.toml model --corner fast_hot``
  took 15.3 minutes while the trim sweep of that corner ran beside it. Every
  cutoff agreed with the CI run to the last digit printed but one (7.97364
  against 7.97381 MHz at code 31, -40 C): model_cutoff 1.988%, trim_by_model
  4.542 MHz at the code that the transistor search finds, code 2.
- A run with no state of the same die tries the generated nodeset of code 16
  before ngspice's own guess. In the trimmed runs of that CI, the search's
  first point at 27 C took 32 to 51 s from ngspice's own guess at tt and
  slow_cold, by gmin stepping, and was lost for some seeds at fast_hot. From
  the generated nodeset it took 8 to 9 s.

model_cutoff at fast_hot sits 0.012 points under its limit. The worst case is
code 31 at 125 C, where the model gives 8.558 MHz and the transistors
8.391 MHz. It is met, but the model is not yet good to 2% with margin at the
hot end.

The Newton failure at fast_hot and 125 C was looked at once more, on the
deck of code 0 in the trim sweep of that CI run. The direct Newton run fails
after 18 s, and dynamic gmin stepping then converges in 19 s. With gmin
stepping off, the last iterate marks only the LPF pins, the output mirror's
cascode substrate nodes and the reference source's current as moving, because
the pins are no kept node of the nodeset. With the pins added, no node or
branch is marked, yet Newton still does not converge. So a device's own check
fails, and ``set ngdebug`` does not name the device. With every one of the
4,086 circuit nodes of the converged state as a nodeset, the run took
4.7 minutes against 37 s. ``rshunt`` of 1e12 and 1e9 ohm failed the same
way, and so did temperatures of 75, 100 and 124.9 C from the same nodeset. The
device was not found, so the starts stay as they are.

The nodeset bench finds every state without a nodeset
where it can, then from an earlier nodeset of the same condition or of another
corner, then by four steps of temperature and supply from a condition already
reached (each step converges by Newton in 3 to 4 s), and last from a power-up
transient. It refuses a state in which the start-up injector carries more than
1% of the core current or any output or follower unit of an integrator carries
less than 1 nA.

In the sign-off run the nodeset bench checks each committed file: the state
reached from it passes the same refusal, and where ngspice's own guess
converges too, the two states agree (the row nodeset_agreement). The PTAT core
still reaches its zero-current state without the start-up branch, because the
start-up bench does not use the fixture, and the planted start-up fault still
fails the startup row.

Wire loads
----------

Schematics carry estimated wire loads as the kit's ``cparasitic`` to vss.

.. list-table::
   :header-rows: 1

   * - Net class
     - Estimate
   * - net between neighbouring devices of one group
     - junctions only
   * - net crossing a block, from one device group to another
     - 10 fF
   * - capacitor node of an integrator
     - 10 fF
   * - signal net between blocks
     - 25 fF
   * - bias or reference net between blocks
     - 50 fF

The nets inside a block carry their own loads. The nets between blocks carry
theirs in ``foslogfilter``.

Design failures
---------------

.. list-table::
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - LPF peaking of 7.7 dB, step overshoot of 41%
     - excess phase of the loop nodes and pickoffs adds up along the follow-the-leader chain
     - phase-lead replica in every integrator
   * - .noise aborted with "no data saved"
     - a reduced save list before .noise
     - the noise testbenches save every node
   * - lone-integrator output with a large offset
     - a sine switched on at time zero integrates to a DC term
     - the integrator testbench starts its input as a cosine
   * - pickoff copies 10% to 17% high
     - plain copies sat 2 V higher in VSD than the diode
     - wide-swing mirror with a shared VSD
   * - integrator collector at 0.04 V at the 4.6 MHz peaks
     - the wide-swing cascode gate left too little VSD
     - weaker gate diode, VSD raised to 0.4 V
   * - input pair VCE of 0.29 V at ff, 125 C, 3.0 V
     - the cascode-gate turn-round mirror follows the supply
     - cascode-gate resistor raised from 135 to 148 kohm
   * - cutoff factor -1.3% at -40 C and +1.2% at 125 C
     - the kit's delta-VBE rises faster than V_T, and the 7% rhigh share added to it
     - rhigh share lowered to 1.6%
   * - PTAT core stayed off on the supply ramp
     - the sense device cut the injector before the npn conducted
     - the sense device is a diode-side npn unit
   * - start-up injector partly on at -40 C
     - the pull-up outran the sense unit when cold
     - pull-up lengthened to 0.3 / 120 um
   * - PTAT mirror cascodes in triode at 125 C
     - the cascode-gate diode was one eighth of a mirror unit
     - diode widened to one third of a unit
   * - whole-filter operating point not found in the trim search at -40 C with mismatch, at tt
     - I_X above the base-current loss put a pole in the right half plane in every stage
     - I_X lowered under half of the base-current loss, so every integrator is lossy
   * - whole-filter operating point not found at the fast process at 27 C and 3.3 V (the trim search of the fast_hot rows), with or without I_X
     - a switched-off trim unit left its drain floating, and the search moved the temperature with ``option temp``
     - every off unit steered to vdd, the temperature set in each deck's header, generated nodesets (operating point)
   * - two-tone and step transients of the whole filter lost their operating point at tt
     - reltol = 1e-4 in those decks
     - the default reltol; method = gear kept for the transient
   * - two-tone separation gave no value at slow_cold and fast_hot
     - the 1 ns step did not put a whole number of 18.4 MHz periods in the window
     - a step of 4.3478 us / 4000
   * - trimmed cutoff at slow_cold and 125 C of 4.29 to 4.48 MHz, two samples at code 31
     - the 1.6% rhigh share made I_A / V_T flat and left the card's ideality drift in the cutoff, and the slow corner needs codes near the top
     - rhigh share raised (see the rows below); seeds at the top code stay open
   * - 32-code trim sweep without a value at tt and slow_cold
     - the operating point is lost at one of the codes, the floating drains of the off trim units
     - off units steered to vdd, one operating point a deck
   * - no whole-filter operating point at tt and slow_cold with a 16:128 PTAT core and a four-unit sense device
     - not found; the same core with one sense unit converged, as did 4:32
     - 8:64 core with two sense units
   * - no operating point on the extracted core where the schematic core converged in 9 s
     - the 52 shorted dummy npn13G2 of the ring, at zero current with the kit's default self-heating
     - the ring drawn from the kit cell without emitter window, heat marker and contacts, so it is no device
   * - nodeset of the nominal die lost the operating point of some seeds and codes, and even the exact state as a nodeset failed at fast_hot and 125 C
     - a nodeset holds 249 of about 3,900 nodes while the rest start from zero
     - each run tries the nodeset, the same die's last state, steps from that state and ngspice's own guess in turn, and conditions whose own guess converged start from it
   * - trimmed cutoff 3% to 5% low at slow_cold and 125 C with the 14.5% rhigh share
     - the whole filter on the extracted core falls faster with temperature than I_A / (n V_T)
     - rhigh share 30%
   * - operating point lost at slow_cold from a state of the same code, and code 28 from every start
     - NaN from the thermal node of the extracted units, which carry the kit's default self-heating because a layout has no selft
     - ``make extracted`` puts the schematic's selft = 0 on every extracted unit; the die walks to a new code in a 3 us transient
   * - nodeset_agreement 1161 uV at slow_cold in CI, against 1000 uV
     - ngspice's own guess stops within its reltol of 1e-3, with the halves of pickoff 5 2.2 mV apart
     - both states refined by Newton at reltol 1e-5 before they are compared; slow_cold nodesets rewritten after selft = 0
   * - ngspice found one point for ``ac lin 2``
     - ngspice's lin sweep
     - the trim search sweeps three points, 1 kHz to 4.6 MHz
   * - npn VCE up to 2.72 V while the filter powers up (the start-up sense units, then the integrator followers)
     - the sense node at vdd until the core runs; the cascode biases up before trim_dac's sources, whose sinks came first and held every capacitor node near 0 V
     - sense units under a cascode, sinks fed from the source diode, vcas1 and vcas2 held until the sinks run, a cap_cmim from vdd on vbcas (power-up)

Missed rows
-----------

Each attempt names what changed, the figure at tt and the run that made it
(signoff sim of the row's bench on the schematic).

After three attempts the analysis puts thd out of reach with these blocks:
every node that carries the logarithm of a class-AB current takes a charge
current that is a distorted copy of the signal's derivative, set by its
capacitance and the swing depth, and each step of internal scale trades about
1 dB of THD for 3 dB of dynamic range. The block runs of the present input
stage add a second floor at the corners: its fold diode node gives -47.7 dB of
HD3 at tt, -35.6 dB at slow_cold, where the fold diode's 24 uA falls to 16 uA
and cuts off at the signal peak, and -37.0 dB at fast_hot, where the pair's DC
source runs into triode (block testbenches). Raising the fold diode's
standing current and giving the DC source more VSD is the next change; it was
not made, because it moves the noise and the supply that the third attempt
balanced. dynamic_range is short by 1.1 dB at fast_hot only and is not shown
out of reach.

**cutoff_trimmed** (4.37 to 4.83 MHz, 8 seeds, -40 and 125 C)

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - first circuit, 4:32 PTAT core, 1.6% rhigh share
     - tt met (4.42 to 4.77 MHz); slow_cold down to 4.29 MHz at 125 C; no operating point at fast_hot (signoff run at commit cdf2656)
   * - 2
     - 8:64 PTAT core, 14.5% rhigh share, operating point found at every code, extracted core
     - slow_cold at 125 C: codes 19 to 31, 4.01 to 4.50 MHz, four of eight seeds under 4.37 MHz (trimmed bench at slow_cold, commit a7493ce)
   * - 3
     - rhigh share 30%, so that the whole filter's fall at 125 C is taken up
     - tt met for all 8 seeds at both ends (4.43 to 4.62 MHz); slow_cold met but for seed 3 at the top code (4.03 and 4.06 MHz); fast_hot seed 2 at code 0 gives 5.08 MHz at -40 C and seed 3 4.36 MHz at 125 C, and five runs at 125 C lost the operating point in the response run (fresh-clone CI run at commit df89218, incomplete when recorded)

The power-up changes added devices to ptat_bias and trim_dac, and with them
the same 8 seed numbers draw other mismatch, as the codes show (seed 3 at
slow_cold moved from code 31 to code 22). The narrower range is therefore no improvement of
the spread. In the fresh-clone CI run of
commit 446f036 the procedure chose codes 10 to 19 at tt, 22 to 31 at
slow_cold and 0 to 5 at fast_hot, and seed 6 gave the three figures outside
the limit: 4.237 and 4.224 MHz at slow_cold on code 31, and 4.343 MHz at
fast_hot and 125 C on code 5. These are new samples of the same spread, and
the analysis below holds for them.

Analysis of the trim range after the three attempts. The sign-off run of
commit 5ea04c0 (fresh-clone CI, schematic with the extracted core) trimmed the
8 seeds to codes 7 to 21 at tt, 20 to 31 at slow_cold and 0 to 7 at fast_hot.
Seed 3 at slow_cold gives 4.029 MHz at -40 C on code 31, so it needs about
code 40; seed 2 at fast_hot gives 5.078 MHz at -40 C on code 0, so it needs
about code -3. The need is (36 + 40) / (36 - 3) = 2.3 against the law's
67 / 36 = 1.86, and it is the product of two spreads:

- Process. The kit's corner cards set rppd at 234 and 286 ohm/sq (10% either
  way), rhigh at 1020 and 1700 ohm/sq (25% either way) and cap_cmim at 10%
  either way. With the 30% rhigh share of the PTAT resistor, the resistor moves
  by 1.34 between bcs and wcs and the product with the capacitor by 1.64, which
  the mean codes of the three corners confirm (38.6, 50.3 and 63.6 units, the last held down by three seeds at code 31). An
  rppd-only resistor would give 1.49, but the rhigh share is what holds the
  trimmed cutoff over temperature (attempt 3).
- Mismatch. At tt, 27 C, 3.3 V and code 16 the 8 seeds move the -3 dB point by
  -12% to +17% of the die without mismatch (4.14 to 5.52 MHz against 4.72 MHz,
  sigma 8.7%), where the first circuit's review measured sigma 5.3%. At
  the corners the two extreme seeds span 1.43.

The mismatch was split by running the same 8 seeds on copies of that run's
netlist in which every device outside the named group carries mm_ok = 0, the
kit's switch that turns an instance's mismatch off (resistor and capacitor
mismatch left on everywhere; tt, 27 C, 3.3 V, code 16, the LPF -3 dB point from
.ac on the filter fixture through measure.filter.run_at). The copies and the
script that made them were throw-away files outside the project and are not
kept. With 8 seeds a sigma is known to about 25%.

.. list-table:: sigma of the untrimmed -3 dB point over 8 seeds, by group with mismatch on
   :header-rows: 1

   * - Group
     - sigma
     - range (MHz)
   * - every device
     - 8.7%
     - 4.14 to 5.52
   * - MOS only (by model section)
     - 4.1%
     - 4.42 to 5.03
   * - npn13G2 only (by model section)
     - 4.8%
     - 4.41 to 5.17
   * - resistors only; capacitors only
     - 0.6%; 0.01%
     - 4.64 to 4.73; 4.69
   * - the five integrators (core and loop devices)
     - 5.6%
     - 4.18 to 4.84
   * - integrator_core alone (Q1, Q2); integrator loop devices alone
     - 3.8%; 3.3%
     - 4.45 to 5.03; 4.49 to 4.89
   * - integrator 1, 2, 3, 4, 5 alone
     - 0.7%, 1.0%, 1.5%, 2.5%, 1.4%
     - widest at stage 4: 4.45 to 4.78
   * - the five pickoffs
     - 3.6%
     - 4.39 to 4.92
   * - pickoff 1, 2, 3, 4, 5 alone
     - 1.6%, 1.8%, 3.2%, 3.9%, 1.6%
     - widest at stage 4: 4.38 to 4.92
   * - ptat_bias; trim_dac
     - 2.1%; 0.8%
     - 4.54 to 4.81; 4.61 to 4.72
   * - input_stage
     - 0.8%
     - 4.65 to 4.74

The largest single groups are pickoff 3 (next copy 1/2), pickoff 4 (next copy
1/4 of a half-width unit, one 4.5 um by 0.5 um finger) and integrator 4, where
the third signal-level attempt made the copies small. A what-if run on the same
netlist copy with the pickoff mirror and copy devices at L = 1 um (widths kept)
gave sigma 6.3% and 4.47 to 5.50 MHz over the same seeds, but it also moved the
nominal cutoff from 4.72 to 5.03 MHz and the peaking from 0.53 to 1.44 dB,
because the mirror pole falls with the doubled gate area. With the phase-lead
replicas retuned for it (lead 7, 9, 7, 13 and 27 in place of 5, 6, 5, 9 and
18: 5.01 MHz and no peaking), the same seeds spread over 4.15 to 5.58 MHz again
(sigma 9.0%, a ratio of 1.35), as wide as the design. The narrower spread of
the first run came from its peaked response, not from the longer mirrors, and
the change was not kept. Halving the pickoffs' 3.6% would take the total
from 8.7% to about 8.2% if the groups add as independent terms, which 8 seeds
cannot resolve. The input stage alone, whose mismatch sets only offsets at the
summing node, moves the point by sigma 0.8% (4.65 to 4.74 MHz), so the offsets
that it leaves for integrator 5 to cancel are not where the spread sits.

A second what-if on the same netlist copy, without mismatch, put the PTAT
resistor in rppd alone (1 um by 41.8 um in place of the rppd and rhigh pair)
and took the LPF -3 dB point at code 16 at each corner, at 3.3 V and 27 C and at
the corner's supply at -40 and 125 C, as the trimmed bench does:

.. list-table:: change of the untrimmed -3 dB point from 27 C, code 16, no mismatch
   :header-rows: 1

   * - Corner
     - 30% rhigh share (the design), -40 / 125 C
     - rppd alone, -40 / 125 C
   * - tt
     - -2.4% / -0.8%
     - +2.7% / -8.1%
   * - slow_cold
     - -2.8% / -2.0%
     - +2.7% / -9.4%
   * - fast_hot
     - -1.3% / +0.5%
     - +3.1% / -6.7%

The rppd-only resistor narrows the process spread at code 16 from 1.71 to 1.56
(3.65 and 6.24 MHz against 3.84 and 6.01 MHz at slow_cold and fast_hot, 27 C),
but the cutoff then falls 7% to 9% at 125 C, which the 5% window cannot hold.
The rhigh share therefore costs about 9% of the trim range.

With the trimmed cutoff held to 4.37 MHz at -40 C, where the design falls up to
2.8%, a seed at the top code must reach about 4.50 MHz at 27 C; seed 3 at
slow_cold gives about 4.15 MHz there, 8.6% short. Seed 2 at fast_hot must come
down about 6.6% at code 0. The two spreads together must therefore shrink by
about 16%. The L = 1 um pickoffs gave nothing once the response was restored,
and doubling the units of every integrator loop device would give about 3% by
the sigmas above, which still leaves the row short. Closing it needs a temperature
compensation that does not take rhigh's 25% sheet spread into the cutoff,
together with the lower mismatch. rhigh is the kit's only resistor whose value
falls with temperature, and its fall at 125 C (21%) comes with a process spread
of 25% either way, so any share of it costs range in the same proportion as it
buys temperature. A term that rises with temperature from a VBE instead (for
example a small VBE over rppd taken from the delta-VBE current, in place of the
rhigh share) carries the rppd spread that the PTAT current already has. By hand
estimate, such a term is close to linear in temperature, where the filter's own
fall is not (rppd alone: +2.7% at -40 C and -8.1% at 125 C at tt): sized for
the hot end it takes about 9.5% off I_A at -40 C where 2.7% is wanted, so it
needs a second, curved term or a small rhigh share beside it. Neither has been
tried on the whole filter, so the row is not shown out of reach and stays
pending with its best figure.


**dynamic_range** (at least 60 dB)

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - first cut, LPF peaking 7.7 dB
     - 53.1 dB (noise bench, tt)
   * - 2
     - phase-lead replicas, peaking removed
     - 55.3 dB (noise bench, tt)
   * - 3
     - split input copies at stages 4 and 5, degenerated I_A sources and sinks, internal full scale doubled with a 1:2 fold and a 2:1 output mirror, 47 uA standing at the summing node
     - 60.85 dB at tt, 62.21 dB at slow_cold, 58.87 dB at fast_hot (noise bench on copies of the schematic with a tt nodeset, signal levels, third attempt)

After those attempts the first node scale was lowered from 4 to 3 to hold the
supply under 1 mA with the lifted trim centre, which cost 1.1 dB: 54.2 dB at
tt, 55.5 dB at slow_cold and 52.9 dB at fast_hot (signoff run at commit
cdf2656).

The integrated output noise is 43 nA rms against the 25 nA that 60 dB needs at
this signal. A .noise breakdown of attempt 2 gives the integrator loop devices
about two thirds of the noise power (stage 1 alone a third), the trim_dac I_A
sources and sinks of stage 1 about a fifth, and the pickoff copies most of the
rest. The loop shot noise is set by the loop currents: at a fixed full scale,
each halving of the noise power needs about twice the current of the stage
that makes it, and the supply is already at 0.96 mA of the 1 mA limit.

Why the row falls at fast_hot. The input stage's block testbench
(``signoff sim benches/blocks.toml input_stage --corner CORNER`` at commit
1fdb7af) gives nearly the same signal at tt and fast_hot, 34.8 and 34.7 uA peak per
half at the summing node under 200 mVpp at 1 MHz, and nearly the same transconductance
(703 and 728 uA/V), so no signal is lost there. The bias is what moves: ibias is
10.0 uA at tt and 16.5 uA at fast_hot, because the PTAT current follows T / R
and the rhigh share adds its own rise at 125 C, and every standing current of
the summing node, the fold and the integrator loops is a copy of it (the feedback
copies' stand-in in that testbench, 4.27 times ibias as in the filter at tt,
carries 42.8 and 70.3 uA). The signal current follows
only the input pair's rppd degeneration. The shot noise power of the standing
currents therefore rises by about 2 dB from tt to fast_hot against a fixed
signal, close to the 2.6 dB that the row loses there (60.65 against 58.02 dB in
the sign-off run of commit 5ea04c0), and it falls at slow_cold (62.65 dB). The
input stage's own noise referred to the summing node rises from 6.0 to 7.0
pA/rtHz per half. A summing-node and fold bias that follows 1 / R of the rppd,
as the signal does, and not the temperature, would move about 2 dB from the cold
end to the hot end; it has not been tried. The slow_cold run of the same block
testbench found its first operating point and lost the second, the one after
the feedback stand-ins are set to 4.27 times ibias, after gmin and source
stepping; it gave no figure at slow_cold in this run, and it is listed here and
was not pursued.

The noise bench runs at code 16, as every whole-filter deck does, so at
fast_hot it measures an untrimmed filter whose cutoff is 6.2 MHz. The same
lines run at the code that the tester's procedure finds for the nominal die
(15 at tt, 29 at slow_cold, 2 at fast_hot, as the model bench's transistor
search found them) give 60.74, 61.21 and 59.75 dB, against 60.65, 62.65 and
58.02 dB at code 16. These runs were made outside the benches, on the netlist
of the sign-off run of commit 5ea04c0, with measure.filter.run_at and the noise
bench's own lines at the corner's temperature and supply; the same set-up at
code 16 reproduced the 58.02 dB of that run. So the row also misses at fast_hot
with the per-die code, by 0.25 dB. The row's bench stays at code 16, the
condition under which it was set up.


**thd** (at most -46 dB)

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - first cut with phase-lead replicas
     - -35.6 dB (thd bench, tt)
   * - 2
     - a standing 5 uA added to each input of the output mirror, to keep its low-current half fast (a copy of the top level on the thd testbench, not kept)
     - THD 1.62%, no change (-35.8 dB)
   * - 3
     - the same changes as the third dynamic_range attempt, and half-width mirrors in the stage 4 and 5 pickoffs
     - -36.17 dB at tt, -37.03 dB at slow_cold, -33.35 dB at fast_hot (thd bench on copies of the schematic, signal levels, third attempt); the best of the attempt was -38.37 dB at internal scale 1, which misses dynamic_range by 3.6 dB

The distortion is the third harmonic (1.6%). It falls only to 1.25% and 0.93%
at 100 and 50 mVpp, so it is no weak cubic term. The lone stage 5 integrator
gives -45.5 dB (benches/int5_thd.sp). Inside the loop, distortion at 1 MHz is
suppressed by the forward gain of the chain, and a tap-by-tap analysis of the
same run shows the third harmonic growing towards the summing node, so the
source sits where the loop does not correct it: in the paths that differ
between the fed-back copies and the output, or in the input stage. Attempt 2
rules out the slow low-current half of the output mirror. The next attempts
are a lone run of the input stage with its summing-node load in the filter's
operating point and a run with the last pickoff's next copy replaced by a
second feedback-type copy.

Integrator core layout
----------------------

``integrator_core`` is drawn by ``layout/integrator_core.py`` (``make gds``)
into ``build/gds/integrator_core.gds``. It is 136.0 um wide and 73.5 um high,
9996 um² as LVS reports it, with the capacitors over the transistor array.

.. image:: integrator_core.png

Floorplan
~~~~~~~~~

The 128 loop units are the kit's own npn13G2 cell from ``sg13g2_pr.gds``,
all in one orientation, at the pitch of that cell (6.7 um by 7.11 um, with the
pSD rings abutting). They fill 8 rows of 16 columns. Each row holds one half,
and in each row the input diode Q1 and the two-VBE diode Q2 alternate. The
array is point-symmetric about its centre, so the centroid of each of the four
groups lies exactly at the centre of the array.

.. list-table:: rows counted from the bottom, columns 1 to 16 from the left
   :header-rows: 1

   * - Row
     - Half
     - Q1 on columns
     - Q2 on columns
   * - 1, 5
     - p
     - odd
     - even
   * - 2, 6
     - n
     - odd
     - even
   * - 3, 7
     - n
     - even
     - odd
   * - 4, 8
     - p
     - even
     - odd

A Metal1 bar beside the emitter joins each unit's collector and base, and a
Metal2 bar takes that node to its track. Three Metal3 tracks run along every
row: vss 2.1 um below the unit centre (reached from the emitter by a Metal2
stub), x 0.6 um above it over the emitter, and t at 1.6 um. The tracks of
half p end on Metal4 trunks on the left (vss, xp, tp), those of half n on the
mirrored trunks on the right (vss, xn, tn), so no wire of one half runs beside
one of the other. The ports are labelled on the trunks and, for cp and cn, on
the TopMetal2 bars.

Dummies and substrate
~~~~~~~~~~~~~~~~~~~~~

A ring of 52 dummy units (rows 0 and 9, columns 0 and 17) surrounds the array,
so that every loop unit has the same neighbours. They are the kit's cell
without its emitter window, heat marker and contacts, with their metal on vss,
so neither LVS nor the extraction sees a device, and LVS matches 136 devices
(128 npn13G2 and 8 cap_cmim). Dummies drawn as whole npn13G2 with every
terminal on vss were extracted as 52 devices at zero current with the kit's
default self-heating, which stalled ngspice's operating point of the whole
filter (design failures). The kit cell's own p+ ring has no contacts, so a ptap guard
ring (Activ, pSD, contacts at 0.5 um pitch, Metal1) around the array ties the
substrate terminals to the vss track of every row at both ends.

Capacitor split
~~~~~~~~~~~~~~~

Each 5 pF capacitor is four cap_cmim units of 28.815 um by 28.815 um, drawn by
the kit's cmim PCell (``layout/cmim_unit.py``, run by ``klayout -zz``). With
the perimeter term a unit is 1.2501 pF, so each side is 5.0003 pF against
4.9997 pF for the former single 57.68 um device. The schematic, written by
``scripts/integrator_cells.py``, carries the same four units a side.

The eight units lie in two rows of four over the npn array, in the order
p n n p in both rows, so that the centroids of both sides coincide at the
centre of the block. The bottom plates are on vss through Metal4 straps that
cross the rows and reach down to every vss track. A TopMetal2 strap over each
column joins the top plates of that column, and the straps of cp meet in a bar
above the block while those of cn meet below it, so that no strap crosses a
plate of the other side.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The wiring adds 440.2 fF in all (pex figure of the run below). The loop nodes
of the two halves match within 1.2%. cp, whose units fill the outer columns and
whose bar is the longer, has 8 fF more to vss than cn (0.16% of 5 pF).

.. list-table:: build/signoff/integrator_core/netlists/integrator_core.spice
   :header-rows: 1

   * - Nets
     - Half p (fF)
     - Half n (fF)
   * - x to vss
     - 86.4
     - 85.9
   * - t to vss
     - 53.2
     - 52.6
   * - t to x
     - 54.3
     - 54.2
   * - c to vss
     - 26.3
     - 18.4
   * - cp to cn
     - 6.3
     -
   * - largest between the halves (xp to xn)
     - 1.0
     -

The loop-node capacitance to ground adds excess phase to every integrator.
Taken out of the extracted netlist of the core testbench one at a time, the t
nodes' capacitance to vss accounts for 0.91 degrees at tt and the x nodes' for
0.55 degrees. The capacitance from t to x costs nothing, because t follows x,
so the t track runs just above the x track.

Results
~~~~~~~

``benches/core.sp`` builds one integrator (``cells/integrator.sp``) on the core
with its Norton inputs, its cascode bias replica and the pickoff stand-in of
the integrator testbench, at I_A = 2 pi 4.6 MHz 5 pF kT/q for the corner's
temperature, with I_X and the input common-mode current in their third-stage
ratios to I_A. ``signoff run signoff/integrator_core.toml`` at commit 54295c9
gave zero DRC violations, an LVS match of 136 devices and 7 ports, the
layout fault caught by LVS and SIGNOFF PASS in 21 s. The schematic figures come
from ``signoff sim signoff/integrator_core.toml core --schematic`` on the same
commit.

.. list-table:: core_unity_gain, 3.45 to 5.75 MHz
   :header-rows: 1

   * - Corner
     - I_A (uA)
     - unity gain, extracted (MHz)
     - unity gain, schematic (MHz)
     - excess phase, extracted (degrees)
     - excess phase, schematic (degrees)
   * - tt
     - 3.738
     - 4.096
     - 4.139
     - -4.69
     - -3.21
   * - slow_cold
     - 2.904
     - 3.766
     - 3.803
     - -4.73
     - -3.38
   * - fast_hot
     - 4.958
     - 4.472
     - 4.524
     - -4.80
     - -3.18

In the whole filter (``signoff sim signoff/foslogfilter.toml taps --corner tt``
at the same commit) the extracted core lowers every tap by 1.5% to 3.4%. With
the capacitor nodes' wiring taken out of the extracted netlist the high-pass
corner moves by only 0.5%, so the shift comes from the extra excess phase at
the loop nodes of the five integrators. It lies well within the trim span, and
the phase-lead replica of ``integrator`` is the place to take it back.

.. list-table:: taps bench, tt
   :header-rows: 1

   * - Figure
     - extracted core
     - schematic core
   * - hpf_f3db_mhz
     - 4.453
     - 4.597
   * - bpf1_peak_mhz to bpf4_peak_mhz
     - 5.103, 4.648, 4.310, 3.945
     - 5.280, 4.771, 4.402, 4.006
   * - lpf_offset_ua
     - 0.000
     - 0.148

The LPF offset at tt is 0.148 uA on the schematic at this commit and 0.27 uA
at commit cdf2656, and zero on the extracted core. The circuit is symmetric and
capacitance cannot move a DC figure, so that offset follows the operating-point
solution rather than the layout.

Magic's extraction gives the units the kit's default self-heating
(selft = 1), because a layout has no such parameter. Setting selft = 0 on them
in the extracted netlist moved the taps figures at tt by less than 0.05%. The
whole filter now simulates the extracted core with selft = 0 on every unit, as
the schematic has it, because the thermal nodes gave ngspice NaN at slow_cold
(operating point).

The layout fault (``tests/faults/dummy_column_wired.patch``) leaves the right
dummy column out of the dummy test, which adds two units to each group, and
LVS reports 34 emitters against 32. An exchange of two loop units in the array
would keep the netlist and pass LVS, so the common centroid rests on the
pattern above and on the review of ``unit_nets`` in the script.

Layout failures
~~~~~~~~~~~~~~~

Whole-filter checks
-------------------

These checks run on the shared fixture of the whole filter and read only its
ports and the nets that every revision keeps (the summing node, the inputs of
integrators 2 to 5 and the output pins). Every figure below is from the
schematic, made by ``signoff sim signoff/foslogfilter.toml BENCH --corner
CORNER`` at commit 23dc433 (the mismatch bench at commit ef9899c, the trim_tone
bench at commit 8abcc97).

Integrator 1 input current is taken as four times the current of each HPF pin,
resistor and capacitor of the converter load together, because the HPF output
is a quarter-scale replica of the integrator 1 input diodes.

Full-scale trim tone
~~~~~~~~~~~~~~~~~~~~

The tester trims with a 4.6 MHz tone at full scale, 200 mVpp differential.
``benches/trim_tone.sp`` applies that tone for nine periods and compares the
gain of every tap over the last four with .ac of the same run. A band-pass tap
is read from the input diodes of the next integrator: each half's current over
its quiescent value is exp(dv / (n V_T)) with n = 1.018, and the difference of
the halves is compared with the .ac diode voltage over n V_T. In hand runs of the
same deck at tt, a 2 mVpp tone agrees with .ac within 0.01 dB, and halving the
time step at 20 mVpp moves every figure by 0.001 dB, so the method adds no
error of its own.

.. list-table:: benches/trim_tone.sp, transient gain against .ac at 4.6 MHz
   :header-rows: 1

   * - Corner
     - LPF (dB)
     - HPF (dB)
     - bpf1 to bpf4 (dB)
     - integrator 1 input, lowest and peak (uA)
     - peak over quiescent, HPF, bpf1 to bpf4, LPF
     - lowest over quiescent, bpf1 to bpf4, LPF
   * - tt
     - -2.75
     - -4.04
     - -3.73, -3.78, -3.63, -3.23
     - 60.7, 184
     - 2.9, 3.8, 9.6, 12.1, 11.7, 7.2
     - 0.67, 0.29, 0.19, 0.18, 0.23
   * - slow_cold
     - -2.25
     - -3.52
     - -3.38, -3.53, -3.34, -2.80
     - 41.0, 148
     - 3.3, 5.2, 11.8, 13.3, 11.9, 7.2
     - 0.62, 0.25, 0.19, 0.17, 0.25
   * - fast_hot
     - -1.96
     - -3.42
     - -2.94, -2.80, -2.57, -2.18
     - 94.1, 224
     - 2.3, 2.5, 6.5, 9.4, 10.9, 6.9
     - 0.75, 0.35, 0.21, 0.20, 0.23

No device cuts off. The integrator 1 input never falls more than 8% under its
quiescent current, and no diode of integrators 2 to 5 and no LPF pin falls under
0.17 of its own. Every tap is nevertheless compressed by 2 to 4 dB. In hand runs
at tt the worst tap is 0.63 dB under .ac at 20 mVpp and 0.08 dB at 6 mVpp. Under
the tone the HPF pins rise in common mode from 16 to about 42 uA at tt, so the
summing node's standing current follows the signal. Because the response falls
0.217 dB per 1% of frequency at its -3 dB point, a trim with this tone would put
the cutoff roughly 10% high. The project's row trim_tone_gain holds the largest
tap error to 0.1 dB (0.46% of cutoff).

The tester's tone was therefore lowered. At 5 mVpp differential the worst tap
was still 0.19 dB under .ac at tt and 0.10 dB at slow_cold (fresh-clone CI run
of commit df89218), with the band-pass diodes swinging to 1.5 and 0.65 of
their quiescent currents, because the class-AB chain idles low. The error
falls with the square of the amplitude, and at 2 mVpp the worst tap is
0.027 dB at tt and the LPF 0.014 dB (``signoff sim signoff/foslogfilter.toml
trim_tone --corner tt`` with the 2 mVpp deck, schematic). At 2 mVpp the LPF
pins carry about 0.36 uA peak differential, 1.4 mV peak across the converter
load, which a narrow-band tester measurement resolves. The simulator's
accuracy is not the cause, because a tighter reltol (1e-5) left every figure of
the 5 mVpp run unchanged to five digits.

Other checks
~~~~~~~~~~~~

With the lpn load 1% higher in impedance than the lpp load, the LPF HD2 at
1 MHz and full scale is -56.1 dB at tt, -56.2 dB at slow_cold and -56.1 dB at
fast_hot. The nominal circuit is symmetric, so this HD2 comes from the load
alone, and a converter with 40 dB of common-mode rejection adds HD2 near
-56 dB.

The smallest integrator 1 input current of either half is 56.2, 36.9 and
89.4 uA at tt, slow_cold and fast_hot over the two-tone transient, and 57.4,
38.4 and 90.1 uA over the 50 mV step. The project's rows hold it above 10 uA,
the margin that the revised plan keeps between the summing node's standing
current and the internal peak. Note that the two-tone bench drives each tone at
100 mVpp and the step bench steps by 50 mV, half the drive of the cut-off case
found in the review of the first landed circuit. A hand run of the step deck
with a 100 mV step at slow_cold gives 32.5 uA, 5 ns after the edge.

The LPF offset at code 16 over the 8 fixed seeds is -4.53, 4.29, -4.78, 0.42,
-5.45, 10.76, 3.82 and 0.30 uA at tt (sigma 5.6 uA), up to 30% of the 36 uA
full scale.

The HPF response peaks 4.53 dB over its 46 MHz gain at 8.93 MHz and falls to
-8.07 dB by 100 MHz at tt (4.89 dB at 7.94 MHz and -8.54 dB at slow_cold,
4.21 dB at 10.22 MHz and -7.72 dB at fast_hot, all at code 16).

Design failures of the whole-filter checks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::

Signal levels, third attempt
----------------------------

The third attempt at the thd and dynamic_range rows keeps the graph and the
input pair (60 uA per half on 2.35 kohm per emitter) and changes the levels
around them:

* Integrators 4 and 5 take their input copies at a_4 = 1/2 and a_5 = 1/4 of
  graph level (pickoff parameter ``next``), and their I_A and input sinks are
  raised by 2 and 4 (16 fingers each in trim_dac). The feedback copies are
  unchanged. The phase-lead replicas of those stages are 9 and 18.
* Every I_A source and sink in trim_dac is a degenerated copy: the sinks drop
  0.25 V on rppd and the sources 0.4 V, from their own degenerated diodes,
  whose noise is common to both halves. The I_X branch keeps its undegenerated
  diode, now 4 fingers.
* The fold diode carries 24 uA and the signal. A separate degenerated 36 uA
  source supplies the rest of the pair current, and the fold output is two
  units, so the summing node sees twice the pin scale (36 uA peak per half).
  The summing-node sink is 41 uA, which leaves 47 uA standing in integrator 1.
* The output mirror has one output unit against two diode units and the HPF
  replica 4 units against 32, so the pins keep 36 uA peak differential (LPF)
  and a quarter of that (HPF).
* The mirror units of the stage 4 and 5 pickoffs are half width (18 um), and
  the stage 1 lead is 5.

Every figure below is from the schematic at tt and code 16 unless a corner is
named, run with signoff sim on a copy of the netlist whose fixture carries a
``.nodeset`` from a converged operating point at tt (see the design failures).
THD is the thd bench, dynamic range the noise bench, the -3 dB point and the
peaking an ``.ac`` copy of the noise deck, and the supply the supply bench
where it says so, otherwise the operating point of the same copy.

.. list-table:: Steps at tt
   :header-rows: 1

   * - Step
     - Change
     - THD (dB)
     - dynamic range (dB)
     - sum (dB)
     - supply (mA)
     - -3 dB (MHz), peaking (dB)
   * - start
     - first landed circuit
     - -35.8
     - 54.15
     - 90.0
     - 0.975 (supply bench)
     - 4.605, 0.01
   * - a
     - a_4 = 1/2, a_5 = 1/4, I_A and sinks raised, lead 9 and 18
     - -38.33
     - 53.81
     - 92.1
     -
     - 4.644, 0.12
   * - a
     - the same with degenerated I_A sources and sinks
     - -38.35
     - 54.30
     - 92.7
     - 0.966
     - 4.704, 0.12
   * - c
     - 24 uA fold diode with a separate pair source, fold 1:1, sink 28 uA, 32 uA standing
     - -38.37
     - 56.42
     - 94.8
     - 0.774
     - 4.813, 0.40
   * - d
     - fold 2:3, output mirror 3:2, sink 37 uA, 36 uA standing
     - -36.66
     - 59.33
     - 96.0
     - 0.816
     - 4.747, 0.26
   * - d
     - fold 1:2, output mirror 2:1, sink 38 uA, 51 uA standing
     - -35.30
     - 60.61
     - 95.9
     - 0.898
     - 4.721, 0.17
   * - d
     - the same with sink 41 uA, 47 uA standing
     -
     - 60.84
     -
     - 0.883
     -
   * - b
     - half-width mirrors in the stage 4 and 5 pickoffs
     - -36.13
     -
     -
     - 0.883
     - 4.750, 0.01
   * - final
     - stage 1 lead 5
     - -36.17
     - 60.85
     - 97.0
     - 0.895 (supply bench)
     - 4.738, 0.006

The split of step a did what the architecture expected of it (2.5 dB of THD),
and its I_A sources and sinks cost 0.35 dB of dynamic range until they were
degenerated. Their share of the output noise power then fell from 19% to 8.6%,
mostly the degeneration resistors of the stage 1 and stage 5 copies.

**Pickoff error, located.** Substitution runs on the step a netlist replaced
the stage 4 and 5 pickoffs together:

.. list-table:: Stage 4 and 5 pickoffs replaced, thd bench, tt
   :header-rows: 1

   * - Replacement
     - THD (dB)
   * - none
     - -38.35
   * - cascode ideal: collector held at 1.05 V, its current drawn from the diode node
     - -39.75
   * - mirror ideal: real cascodes into a held diode node, copies as ideal sources
     - -41.98
   * - every junction area of the pickoff devices zero
     - -38.35

The error sits in the mirror, not in the drain junctions. The diode node of
each half swings in log fashion over the 240:1 class-AB range, so the gate
charge of the diode, its cascode and the copies is taken from the signal, and
this charge current is a distorted copy of the signal derivative whatever the
current at the bottom of the swing. That is why a keep-alive current helped
little. Halving the mirror width at stages 4 and 5 gained 0.8 dB at the doubled
scale and removed the peaking. The mirror cannot be made much smaller, because
the overdrive at the doubled 1 MHz peak is already 0.3 V instead of 0.15 V.

**Internal full scale.** The standing current of integrator 1 was held near
1.3 times the internal peak at each scale.

.. list-table:: Internal full scale at tt
   :header-rows: 1

   * - Scale
     - THD (dB)
     - dynamic range (dB)
     - supply (mA)
   * - 1
     - -38.37
     - 56.42
     - 0.774
   * - 1.5
     - -36.66
     - 59.33
     - 0.816
   * - 2 (final)
     - -36.17
     - 60.85
     - 0.895
   * - 2.5 (fold 2:5, mirror 5:2, 57 uA standing)
     - -35.81
     - 61.96, and 59.85 at fast_hot
     - 0.953

Each step of scale trades about 1 dB of THD for 3 dB of dynamic range, so the
two rows cannot both be met with these blocks. The scale is set to 2, the
lowest that meets dynamic_range at tt and slow_cold. Scale 2.5 comes within
0.15 dB of the row at fast_hot, but at 0.953 mA and 0.4 dB less THD, and its
corners were not run.

**Where the distortion sits in the final netlist.** Each run replaced the mirror
of one pickoff (or of two) by real cascodes into a held diode node and ideal
copies, on the final netlist at tt (thd bench, -36.17 dB unchanged). One run
held the collectors of stages 3 to 5 instead:

.. list-table:: Mirror substitution on the final netlist, thd bench, tt
   :header-rows: 1

   * - Ideal mirror at
     - THD (dB)
   * - none
     - -36.17
   * - stages 1 and 2
     - -36.17
   * - stage 3
     - -36.26
   * - stage 4
     - -35.48
   * - stage 5
     - -38.06
   * - stages 3 to 5, cascode ideal instead of the mirror
     - -36.41

The stage 5 mirror is worth 1.9 dB, the mirrors of stages 1 to 3 nothing and
the cascodes of stages 3 to 5 together 0.2 dB. Making the
stage 4 mirror ideal makes THD worse, so the stage 4 error partly cancels the
errors after it and the shares do not add. Ideal integrators could not be
substituted: a behavioural class-AB integrator with held input and loop nodes
gave no operating point. The rest, about -38 dB with the stage 5 mirror ideal,
is taken to sit in the integrators of stages 4 and 5 (base currents and
junction charge at the class-AB peaks), as it did in the first circuit, but
this attempt did not isolate it, and at the doubled scale every stage swings
twice as deep.

**Corners.** Figures of the final netlist, schematic, code 16, with a nodeset
from the tt operating point in the fixture of the copy:

.. list-table:: Final netlist at the three corners, schematic, code 16
   :header-rows: 1

   * - Figure (bench)
     - tt
     - slow_cold
     - fast_hot
   * - THD (thd, dB)
     - -36.17
     - -37.03
     - -33.35
   * - largest npn VCE (thd, V)
     - 1.145
     - 1.196
     - 1.118
   * - dynamic range (noise, dB)
     - 60.85
     - 62.21
     - 58.87
   * - supply (supply, mA)
     - 0.895
     - 0.624
     - 1.384
   * - step overshoot (step, %)
     - 6.07
     - 4.23
     - 7.31
   * - two-tone separation (function, dB)
     - 62.1
     - 70.0
     - 52.8
   * - LPF -3 dB point (MHz) and peaking (dB), ``.ac``
     - 4.738, 0.006
     - 3.902, 0.011
     - 5.464, 0
   * - LPF attenuation at 18.4 MHz, HPF attenuation at 1.15 MHz (``.ac``, dB)
     - 59.9, 60.0
     - 68.2, 51.7
     - 53.5, 68.1

The stopband rows were read at code 16 with the attenuations of the stopband
bench, because its trim search lost the operating point after ``alter`` at tt
even with the nodeset. The trimmed code lies between these corners' figures.

At slow_cold the integrator output collectors stay at 1.01 V or more through
the 1 MHz full-scale tone (thd bench), so the pickoff cascodes keep their
drain room with the half-width mirrors. The full-scale 4.6 MHz tone at
slow_cold and the smallest integrator 1 input current at a full-scale
18.4 MHz tone and a 100 mV step were not run in this attempt.

**What stays missed.** thd misses at every corner, -36.17 dB at tt against
-46 dB, and the best figure of the attempt, -38.37 dB, belongs to scale 1, which
misses dynamic_range by 3.6 dB. dynamic_range is met at tt and slow_cold and
misses at fast_hot by 1.1 dB. The figure of merit rose from 90 to 97 dB at tt,
against the 106 dB that both rows need. The distortion is class-AB charge
error: every node that carries the log of a class-AB current (the two-VBE
nodes and capacitor nodes of integrators 4 and 5, and the pickoff mirror gates)
takes a charge current that is a distorted derivative of the signal, and its
size is set by the capacitance and the depth of the swing, not by the current
at the bottom. The split of a_4 and a_5 and the narrower mirrors lowered the
capacitance per unit of signal, and the doubled scale doubled the depth again,
so the two rows pull the scale in opposite directions at about 1 dB of THD for
3 dB of dynamic range. Reaching -46 dB at the doubled scale needs about 10 dB
less charge error in stages 4 and 5 than these blocks give, for example a
pickoff whose gate charge is supplied by a bias-current buffer instead of the
signal, which the hv PMOS stack does not leave room for at 3.0 V.

.. list-table:: Design failures, third attempt
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - about 3,800 off-grid shapes in DRC (Cont, Metal4, Via4, TopVia2, TopMetal2)
     - centred positions computed in floating point
     - every coordinate is snapped to the 5 nm grid
   * - TV2.b, TopVia2 spaced 1.055 um
     - a 1.96 um via pitch, exactly the minimum, lost 5 nm to the snap
     - 2.0 um pitch
   * - 38 fF between cp and cn
     - with the units in a checkerboard, each TopMetal2 strap crossed a plate of the other side
     - p n n p in both rows, one strap for each column
   * - about 13 fF each from tp to tn, tp to xn and xp to xn
     - the five trunks of both halves side by side on each edge
     - half p on the left, half n on the right
   * - unity gain 1.1% and excess phase 1.75 degrees off the schematic
     - loop tracks and the collector-base loops too long, the vss track 0.9 um from the x track
     - compact collector-base bar, Metal2 bars and tracks only as long as their vias need, vss track moved under the unit (t to vss from 63 fF to 53 fF, excess phase 1.48 degrees off)

   * - every tap 2 to 4 dB under .ac with the 200 mVpp trim tone at 4.6 MHz
     - large-signal compression along the class-AB chain, with the summing node's common mode rising under the tone; not located yet
     - the tester's tone lowered to 2 mVpp, where the worst tap is 0.027 dB from .ac at tt

   * - an odd phase lead (9 at stage 4) could not be drawn as two equal replicas
     - lead / 2 is not a whole number of emitters
     - the generator splits the replica into floor(lead / 2) and the rest
   * - dynamic range fell by 0.35 dB when a_4 and a_5 were split
     - the raised I_A sources and sinks inject straight into the input nodes, and their noise referred to the graph grows as 1 / a_k cubed
     - every I_A source and sink degenerated from its own degenerated diode
   * - the whole filter finds no operating point at tt without a nodeset once the fold diode carries 24 uA beside a separate pair source (scales 1, 1.5 and 2 alike), while the step a netlist converges
     - gmin and source stepping fail on the path through the bias, as at the fast process before
     - open in the cells; the generated nodeset of the fixture is the fix, and every figure of this section was taken with a nodeset from a converged tt operating point
   * - ideal pickoffs (collector held, ideal copies) and behavioural ideal integrators gave no operating point
     - not found
     - the pickoff was split into an ideal cascode run and an ideal mirror run, and no ideal integrator was run
   * - 0.40 dB of peaking and a code 16 cutoff 4.6% high once the standing current fell to 32 uA
     - lower loop currents lower the poles of the loop nodes and the pickoff mirrors
     - half-width mirrors at stages 4 and 5 and lead 5 at stage 1 (4.74 MHz, 0.006 dB at scale 2)
   * - 93 uA standing and 1.10 mA in a scale 2.5 copy with 0.6 V on the pair source
     - the source copies were degenerated by 0.6 V and their diode by 0.4 V, so the ratio was lost
     - diode and copies carry the same drop
   * - dynamic range at fast_hot 2 dB under tt (58.87 dB)
     - shot noise follows the PTAT currents and resistor noise the temperature, and the untrimmed code 16 cutoff of 5.46 MHz leaves the noise band flat up to 4.6 MHz
     - open; scale 2.5 gave 59.85 dB at fast_hot at 0.953 mA

Block testbenches
-----------------

The block testbenches were brought up to the third attempt at the signal levels.
Every figure in this section is from the schematic, run with
``signoff sim benches/blocks.toml BENCH --corner CORNER --schematic`` at code 16
where the trim DAC takes part. The quiescent currents and full-scale peaks that
the benches apply were read from the whole filter at tt and code 16 (an
operating point and 200 mVpp tones at 1 MHz and 4.6 MHz on the deck that
``signoff sim signoff/foslogfilter.toml taps --corner tt`` writes).

.. list-table:: Currents of the whole filter at tt, code 16, per half (uA)
   :header-rows: 1

   * - Stage
     - input diodes
     - I_A
     - pickoff input
     - pickoff input peak, 1 MHz
     - pickoff input peak, 4.6 MHz
   * - 1
     - 48.5
     - 39.4
     - 51.3
     - 80.7
     - 341.5
   * - 2
     - 17.2
     - 13.2
     - 18.3
     - 27.7
     - 292.7
   * - 3
     - 9.2
     - 4.1
     - 7.6
     - 19.5
     - 150.6
   * - 4
     - 3.8
     - 5.1
     - 5.5
     - 45.3
     - 97.9
   * - 5
     - 1.4
     - 5.1
     - 3.5
     - 61.1
     - 35.8

The feedback copies add 42.8 uA to the summing node of each half, and the input
stage 5.6 uA (its fold output less its 41 uA sink).

**pickoff.** One stage fixture is instantiated five times with the ``ratio``,
``next`` and ``unit`` of the filter. An npn mirror of 32 units drives each
pickoff at its quiescent input, the next copies flow into the 32 input diodes
of the next integrator (into the output mirror after stage 5), and the five
feedback copies meet on one summing node of 32 diodes per half with the HPF
replica and a 5.7 uA source for the input stage. vcas1 comes from ptat_bias.

.. list-table:: Pickoff bench at tt
   :header-rows: 1

   * - Stage
     - next copy error
     - feedback copy error
     - pole (MHz)
     - overdrive at the 1 MHz peak (V)
     - overdrive at the 4.6 MHz peak (V)
   * - 1
     - 0.11%
     - 0.11%
     - 201
     - 0.11
     - 0.35
   * - 2
     - 0.09%
     - 0.09%
     - 121
     - 0.06
     - 0.49
   * - 3
     - 0.09%
     - 0.08%
     - 87
     - 0.08
     - 0.52
   * - 4
     - 1.20%
     - 0.09%
     - 99
     - 0.28
     - 0.97
   * - 5
     - 0.06%
     - 0.08%
     - 61
     - 0.38
     - 0.23

The next copy of stage 4 is 1.2% high at every supply from 3.0 V to 3.6 V. Its
width is a quarter of a half unit, 4.5 um in one finger, so it does not keep the
6 um finger of its mirror device. The whole filter shows the same error (1.385 uA
against 1.369 uA). At the 1 MHz peak the stage 5 mirror holds 0.38 V of
overdrive with 0.12 V across the mirror device, and at the 4.6 MHz peak the
stage 4 mirror reaches 0.97 V with 0.07 V, so both run in triode at their peaks.
The copies draw 155.5 uA and the five cascode-gate branches 2.2 uA.

**trim_dac.** ptat_bias is the reference. Each I_A source, sink and I_X copy
is loaded by an ``integrator_core`` whose input node is fed at the input current
of its stage and whose capacitor node is held by 32 diodes at its output
current. The I_A ratio to stage 3 is checked against ``b_k s_k / a_k`` (9.708,
3.236, 1, 1.236 and 1.236).

.. list-table:: Trim DAC bench at tt
   :header-rows: 1

   * - Figure
     - Value
   * - I_A,1 and I_A,3 at code 16 (uA)
     - 39.37, 4.120
   * - I_A ratio error, stages 1, 2, 4 and 5
     - -1.55%, -1.03%, -0.48%, -0.48%
   * - sink against source, every stage
     - -0.62% to -0.71%
   * - I_X / I_A, stages 1 to 5
     - 0.136%, 0.160%, 0.197%, 0.256%, 0.256%
   * - largest and smallest step
     - 2.75%, 1.50%, monotonic
   * - span from code 16, down and up
     - 30.5%, 28.5%
   * - own supply current at code 16 (uA)
     - 21.8
   * - code 15 to 16, step and settling to 0.2%
     - 1.88%, 5.0 us

The finger counts alone give -0.16%, -0.16%, -0.43% and -0.43%, so the I_A
sources of stages 1 and 2 are a further 1.4% and 0.9% low in the cell. The
whole filter gives the same ratio (9.557).

**int1_noise.** At the operating point of integrator 1 in the filter (I_A of
39.4 uA, 48.5 uA in the input diodes, so r = 1.23, I_X at 0.136% of I_A and
lead 5), the input noise at 1 MHz is 11.85 pA/sqrt(Hz). The hand formula
2 q I_in (1 + r + 2 sqrt(r)) on both halves gives 11.76 pA/sqrt(Hz), 0.8%
below the simulation. The form with a single sqrt(r) term gives 10.19
pA/sqrt(Hz). The unity-gain frequency is 44.1 MHz and the output current
51.2 uA, as at the pickoff 1 input in the filter.

**input_stage.** The bench now biases the stage from ptat_bias and loads each
summing node with the 32 input diodes, the HPF replica and the feedback copies
as a DC source of 4.27 times ibin (42.8 uA at tt), which follows the PTAT bias
as the pickoff outputs do. The overload step is a second transient on the same
stage.

.. list-table:: Input stage bench, 1 MHz, 200 mVpp
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - HD3 (dB)
     - -47.7
     - -35.6
     - -37.0
   * - transconductance, differential (uA/V)
     - 703
     - 641
     - 729
   * - summing-node diodes, standing and smallest (uA)
     - 48.5, 14.2
     - 32.1, 1.9
     - 78.3, 47.5
   * - pair VCE, smallest and largest (V)
     - 0.38, 0.51
     - 0.25, 0.39
     - 0.57, 0.71
   * - noise at the summing node, 1 MHz, differential (pA/sqrt(Hz))
     - 8.5
     - 7.2
     - 9.9
   * - VDD current (uA)
     - 220
     - 147
     - 343

The stage itself distorts, at its fold diode node. Substitution runs on copies
of the bench replaced one part at a time:

.. list-table:: Input stage HD3 with parts replaced (dB)
   :header-rows: 1

   * - Replacement
     - tt
     - slow_cold
     - fast_hot
   * - none
     - -47.7
     - -35.6
     - -37.0
   * - summing node held at its quiescent voltage
     - -47.9
     -
     -
   * - fold copies ideal, twice the real diode current
     - -47.0
     -
     -
   * - pair DC source ideal
     - -54.8
     - -32.7
     - -58.6
   * - fold ideal, diode node held and copies ideal
     - -57.2
     -
     - -58.7
   * - none, tone at 100 kHz
     - -48.1
     -
     -
   * - pair DC source ideal, tone at 100 kHz
     - -60.7
     -
     -
   * - pair collector current alone
     - -57.7
     - -51.4
     - -64.3

The pair itself gives -57.7 dB at tt as designed, and the load and the fold
copies add nothing. The fold diode node swings by 0.62 Vpp at tt, because the
diode carries 24 uA and the signal (5 to 40 uA). The 36 uA pair DC source has
that node as its drain, with 0.59 V of VSD at rest and 0.27 V at the top of the
swing against a VDSAT of 0.27 V, so its current moves with the signal (0.38 uA
peak at tt). At fast_hot the same source holds 0.44 V at rest against a VDSAT
of 0.39 V and goes into triode (3.6 uA peak), which alone takes the stage from
-58.6 dB to -37.0 dB. The rest at tt is the gate charge of the fold diode node,
which costs 6 dB at 1 MHz against 100 kHz with the source ideal. At slow_cold
the PTAT standing current of the fold diode falls to 16 uA while the signal
peak, set by the emitter resistors, stays at 16 uA, so the diode cuts off
(2 nA at its smallest) and the stage clips whatever the DC source does.

In the filter the summing node behaves better than this bench: under the 1 MHz
full-scale tone at tt its diodes carry 82 to 101 uA, because the class-AB
feedback copies rise with the signal. The bench with its constant feedback
source is the harder load, but it no longer cuts off at tt and fast_hot.

**Other block benches at tt.** bias prints iref and ibin of 7.60 to 13.68 uA
over -40 C to 125 C and a cutoff drift of -1.48% to 1.33%. output_mirror now
runs with the stage 5 copies at 3.5 uA and their 61.1 uA peak and the summing
node at 48.5 uA, and gives 0.498 (LPF) and 0.1247 (HPF) of the input current.
integrator and int5_thd run, but still at the operating points of the first
circuit (stage 3 at 3.74 uA, stage 5 at 1.16 uA with a 28.8 uA drive), and
int5_thd prints -46.4 dB.
The nodeset bench reaches all three tt conditions (27 C from the committed
nodeset, -40 C and 125 C from ngspice's own guess) with the start-up injector
off and 63.7 nA in the smallest loop unit.

.. list-table:: Failures met on the block testbenches
   :header-rows: 1

   * - Failure
     - Cause
     - Fix
   * - the taps deck of the whole filter stopped at its include of the nodeset
     - the generated nodesets were not yet on the branch
     - the branch was brought up to them
   * - input stage HD3 of -43.5 dB at tt and -32.9 dB at ss with bcs passives
     - the feedback stand-in of 27.75 uA left the summing diodes 33.4 uA against a 35 uA signal peak, so the node cut off
     - feedback stand-in at the filter's 42.8 uA, scaled with ibin
   * - no operating point at slow_cold with a second input stage and ptat_bias for the overload step
     - gmin and source stepping failed on the second bias cell
     - overload run on the same stage through a series pulse source
   * - trim_dac err4_pct near 99%
     - the expected ratios were those of the first circuit, before I_A,4 and I_A,5 were raised by 2 and 4
     - expected ratios from b_k s_k / a_k, checked at code 16
   * - trim_dac steps of exactly 0% to 3% for the lowest codes
     - a loop index in the code 16 branch overwrote the index of the step loop, a vector of the constants plot
     - separate names

Real-number model
-----------------

``foslogfilter_model`` (``model/foslogfilter.sv``) is a real-number model of
the five states of the filter for Icarus (``iverilog -g2012``). Its inputs are
the differential input voltage ``vin``, the trim code ``trim`` and the
temperature ``temp_c``, and its outputs are the differential currents ``lpf``,
``hpf`` and ``bpf1`` to ``bpf4`` in amperes. The state x_k is the output
current of integrator k, which obeys

   dx_k/dt = w_k (i_k - loss_k x_k),   w_k = I_A,k(code, T) unity_per_amp_k

where I_A,k is the base current plus the current of every set trim bit. Each
pickoff copies c_k = x_k - (lead_int,k + lead_pick,k) dx_k/dt, with dx_k/dt
taken from the state equation. Each lead is lead_s + lead_charge / I_A,k,
because a lead set by a parasitic capacitance over a transconductance follows
1 / I_A as the code moves the currents. The copy that feeds the next integrator is
i_(k+1) = next_k c_k, and the crossed feedback copies give the summing-node
current i_1 = input_gm vin - sum of feedback_k c_k. Here feedback_k is the
measured feedback copy over 1 / ratio_k, and next_k the measured next copy
times next_k / ratio_k of the pickoff, with the designed ratio (3, 2, 1, 1, 1)
and next (1, 1, 1/2, 1/4, 1) of the top level held as constants of the model.
The outputs are

   lpf = mirror_ratio next_5 c_5,   hpf = hpf_ratio i_1,   bpf_k = x_k - lead_int,k dx_k/dt

The input stage's roll-off acts on ``vin`` as input_gm / (1 + s input_lag)
ahead of the graph, and the output mirror's on the LPF as 1 / (1 + s
mirror_lag) behind it. Both lags are stepped exactly for an input that is a
straight line between samples.

The lead terms put dx_1/dt into the summing node through every copy. Every
quantity along the chain is affine in dx_1/dt, so two trial passes of the graph
solve that loop exactly. The model forms the linear state equations from the
solved graph whenever the code or the temperature changes, and steps them by
classical RK4 at 200 ps with ``vin`` taken as a straight line between samples.

.. list-table:: Error of the time step
   :header-rows: 1

   * - Source
     - At 4.6 MHz
     - At 100 MHz
   * - RK4 truncation, (w h)^5 / 120 a step
     - 5e-14
     - 3e-7
   * - straight-line input, (w h)^2 / 12 in magnitude
     - 2.8e-6 (2.4e-5 dB)
     - 1.3e-3 (0.011 dB)
   * - half a step of input delay from the testbench
     - 0.17 degrees, no magnitude error
     - 3.6 degrees, no magnitude error

Deep in the HPF's stopband the difference at the summing node magnifies the
input term, to 2e-4 of the HPF at 1 MHz, 66 dB down.

The parameter file is read once at time 0. Every line is a comment starting
with ``#`` or ``name value`` in SI units, for three temperature sets i = 0 to
2 and stages k = 1 to 5. Each parameter is interpolated linearly in
temperature between the sets and held at the end values outside them. A
missing, repeated or unknown name, a line of other form, a value that is not a
number or not finite, and temperatures that do not rise each end the run with
``$fatal``.

.. list-table:: Model parameters
   :header-rows: 1

   * - Name
     - Meaning
   * - temp_t{i}
     - temperature of set i (C)
   * - ia{k}_base_t{i}, ia{k}_bit{b}_t{i}
     - I_A at code 0, and the current that trim bit b adds (A)
   * - int{k}_unity_per_amp_t{i}
     - unity-gain angular frequency per ampere of I_A (rad/s/A)
   * - int{k}_loss_ratio_t{i}
     - loss pole over the unity-gain frequency
   * - int{k}_lead_s_t{i}, pick{k}_lead_s_t{i}
     - part of the excess phase at the code's cutoff that does not follow the code, as a time, positive for a lag (s)
   * - int{k}_lead_charge_t{i}, pick{k}_lead_charge_t{i}
     - part of that lead that goes as 1 / I_A,k (A s)
   * - input_lag_s_t{i}, mirror_lag_s_t{i}
     - one-pole roll-off of the input stage and of the output mirror into the converter load (s)
   * - pick{k}_feedback_t{i}, pick{k}_next_t{i}
     - feedback and next-stage copy over their designed ratios
   * - input_gm_t{i}
     - input transconductance into the summing node (A/V)
   * - mirror_ratio_t{i}
     - LPF pin current over the stage 5 pickoff output
   * - hpf_ratio_t{i}
     - HPF pin current over the summing-node current

The testbenches are built by ``make model`` into ``build/model`` and run as
``vvp -n build/model/NAME.vvp +params=PATH``. A harness beside the model
drives ``vin`` half a step after each model step and checks every output at
every step, so a NaN or an infinity ends the run. A tone's amplitude is a least
squares fit of the sine and cosine of the drive over a whole number of periods
(at least 0.5 us), taken after 3 us of settling. Two windows in a row must
agree within 1e-6 of the largest output, for up to 40 windows, or the run
fails. The DC gain is taken the same way with a 0.1 V input.

.. list-table:: Model testbenches
   :header-rows: 1

   * - Testbench
     - Plusargs
     - Prints
   * - tb_response
     - code, temp, freq
     - lpf_gain, hpf_gain, bpf1_gain to bpf4_gain, lpf_dc_gain (A/V)
   * - tb_f3db
     - code, temp
     - lpf_f3db_hz, by 12 halvings of a 1 to 20 MHz bracket in log frequency (0.073%) and interpolation inside it
   * - tb_trim
     - temp (27 only)
     - code and lpf_drop_db of the tester's search

tb_trim takes the DC gain and the 4.6 MHz gain at each code it tries. It
keeps each bit, MSB first, whose code still lies more than 3 dB down, and then
takes the nearer of that code and the next one to -3 dB, the lower on a tie,
exactly as the transistor search of the trim benches does.

``make model-fit PARAMS=path`` sweeps the LPF and HPF from 100 kHz to 100 MHz
at 10 points a decade at codes 0, 16 and 31 and at -40, 27 and 125 C, fits
the fifth-order Butterworth in dB to the points within 40 dB of each output's
largest gain, and prints the fitted cutoff, the gain and the largest deviation
(``build/model/fit.txt``). On the ideal parameter set of the tests below it
gave 3.18461, 4.59999 and 5.92691 MHz for the LPF at codes 0, 16 and 31 (36,
52 and 67 units of 52 at 4.6 MHz), at most 0.0003 dB from the fit. On the set
with loss, leads and copy errors of the tests it gave 4.50043 MHz and a
deviation of 0.57 dB for the LPF at code 16, which shows that the fit sees a
response that is not Butterworth.

On the parameter file that the model bench wrote at tt and 3.3 V (schematic
blocks with the extracted integrator core, ``signoff sim
signoff/foslogfilter.toml model --corner tt -j 1`` at the working copy of
commit a48c200, the first run with w and the loss following the code),
``make model-fit`` gave:

.. list-table:: Butterworth fit of the model at tt, 3.3 V
   :header-rows: 1

   * - Output
     - -40 C, codes 0 / 16 / 31 (MHz, largest deviation dB)
     - 27 C
     - 125 C
   * - LPF
     - 3.120 / 4.483 / 5.756 (0.34, 0.62, 0.84)
     - 3.207 / 4.604 / 5.909 (0.28, 0.54, 0.74)
     - 3.258 / 4.717 / 6.128 (0.57, 0.52, 0.82)
   * - HPF
     - 2.827 / 4.035 / 5.162 (8.5, 8.1, 7.9)
     - 2.906 / 4.160 / 5.320 (8.4, 8.0, 7.7)
     - 3.013 / 4.322 / 5.574 (8.3, 8.0, 7.8)

The LPF stays within 0.84 dB of a fifth-order Butterworth at every code and
temperature. The HPF misses the fit by about 8 dB and its fitted cutoff sits
about 10% under the LPF's; the fit prints only the largest deviation, so where
along the sweep it sits was not read. The taps bench finds the transistors'
HPF passband rising near 9 MHz and falling by 100 MHz, a shape that a
Butterworth high-pass does not have. The sweep was run at tt only; slow_cold and
fast_hot were not run.

The model's tests (``tests/test_model.py`` and ``tests/test_model_fit.py``)
write their parameter sets, and all passed in ``python3 -m pytest -q tests``
(111 tests with the rest of the project).

.. list-table:: Model tests
   :header-rows: 1

   * - Test
     - Result
   * - ideal Butterworth set at 4.6 MHz, with the I_A that the netlist's copy ratios need
     - lpf_f3db_hz = 4,599,993.4 (-1.4e-6, tolerance 1e-5), DC gain equal to input_gm x mirror_ratio
   * - every output of the ideal set at 1, 4.6 and 18.4 MHz against the Butterworth graph
     - within 1e-4
   * - loss, leads and copy errors at 1, 4.6 and 12 MHz against the graph solved in the frequency domain
     - within 1e-4
   * - I_A of stage 1 or stage 2 doubled
     - 4.293 and 3.379 MHz, both outside 2%
   * - I_A of stage 4 doubled, a pole pair in the right half plane
     - the run fails
   * - unity-gain frequency 0.9, 1.0 and 1.2 times the ideal at -40, 27 and 125 C
     - cutoff 1.1 times the ideal at 76 C and 0.9 times at -100 C
   * - tester's search on sets centred on codes 20, 11, 20.25 and 20.75
     - codes 20, 11, 20 and 21
   * - missing file, missing, unknown or repeated name, garbled line, word, trailing text, 1e999, falling temperatures
     - each run fails with its message
   * - outputs that overflow, an unknown trim code
     - the run fails, and an unknown code shows as NaN on every output
   * - the designed ratio and next of each pickoff against the top-level netlist
     - equal

Model bench
-----------

The model bench (``python3 -m measure.model``, bench ``model`` of the
foslogfilter configuration) takes the model's parameters from block runs at the
corner that signoff gives it, writes them into its own run folder
(``params_3.3v.txt``, and ``params_3v.txt`` or ``params_3.6v.txt`` at the
corner's supply), and compares the model with the whole filter. Nothing is
cached or shared with another bench.

The block runs are made at -40, 27 and 125 C at the corner's supply, and again
at 3.3 V where the corner's supply differs, because the tester's search runs at
3.3 V.

.. list-table:: Block runs of the model bench
   :header-rows: 1

   * - Run
     - Drive
     - Load
     - Parameters
   * - ptat_bias, trim_dac and the five integrators with their pickoffs, one deck
     - trim pins through 1 kohm, each integrator input from a 10 Mohm Norton source and the trim_dac's own sink, I_A and I_X from the trim_dac over the top level's 50 fF wire loads
     - next copies into the next integrator's input diodes (stage 5 into the output mirror and the converter load), feedback copies into the summing-node diodes
     - ia{k}_base, ia{k}_bit{b}, int{k}_*, pick{k}_*, mirror_ratio, mirror_lag_s
   * - ptat_bias and trim_dac, one deck
     - trim pins through 1 kohm
     - each I_A, I_X and sink output into its integrator's core and diodes, the input and output held at the filter's quiescent currents at tt and code 16, as benches/trim_dac.sp loads them
     - I_A at codes 0, 1, 2, 4, 8, 16 and 31, hence ia{k}_base and ia{k}_bit{b}
   * - input_stage with ptat_bias
     - 50 ohm per pin
     - integrator 1 input diodes with the feedback copies' standing current (4.27 times ibias), hpf_output into the converter load
     - input_gm, input_lag_s, hpf_ratio

Each integrator's input feed follows its own I_A at every code, at the ratios
that the filter has at tt, code 16 and 27 C (1.232, 1.304, 2.235, 0.750 and
0.276 for stages 1 to 5). Operating points of the trim_dac deck at codes 0,
1, 2, 4, 8 and 16 give I_A against the code; at slow_cold, -40 C and 3.0 V
the integrators' deck lost its operating point at codes 1, 2 and 4 from every
start, while the trim_dac deck found all seven from ngspice's own guess in 40 s
(its I_A at code 0 within 0.002% of the integrators' deck). In the bench the
same deck then lost code 31 after code 16, so the deck reads no further than
code 16, and the fits below take each code's I_A from the integrators' deck of
that code. At codes 0, 16 and 31, .ac takes every transfer at
100 kHz and at the code's cutoff, 4.6 MHz x (36 + code) / 52. The integrator's
w, loss and lead solve H = w (1 - s lead) / (s + w loss) at the two points,
each copy's ratio and lead solve ratio (1 - s lead), and the input stage's and
the mirror's lags solve gain / (1 + s lag). The leads of the three codes are
fitted to lead_s + lead_charge / I_A by least squares, and w / I_A and the
loss of the three codes in the same way, to unity_per_amp + unity_offset / I_A
and loss_ratio + loss_charge / I_A. A copy or an integrator of the wrong sign, a lag that leads
and a bit that adds no current fail the bench.

The whole filter runs first. Each code's stage deck then starts from the state
that the whole filter reached at that code and condition, renamed to the
deck's nets, or else from the committed nodeset nearest its condition. At -40
C the deck found no operating point from ngspice's own guess, and at slow_cold
none at code 31 from the nodeset of code 16. The start does not set the
solution, and it cut an operating point of the deck from about 20 s to 4 s.

The top level's instance parameters (lead 5, 6, 5, 9, 18, ratio 3, 2, 1, 1, 1,
next 1, 1, 1/2, 1/4, 1 and unit 1, 1, 1, 1/2, 1/2) are held in the bench as
the model holds its designed ratios, and a test compares them with the
netlist. A slip in the top-level netlist therefore shows only in the whole
filter.

The whole filter runs .ac from 1 kHz to 12 MHz in 100 kHz steps through
``measure.filter.run_at``, which passes the state of the die from run to run.
The model's -3 dB point is tb_f3db's, at -3.0103 dB, and the transistors' is
taken at the same level below their 1 kHz gain.

.. list-table:: Figures of the model bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - f3db_model_code{c}_{t}_mhz, f3db_transistor_code{c}_{t}_mhz
     - LPF -3 dB point of the model and of the whole filter, codes 0, 16 and 31 at -40, 27 and 125 C and the corner's supply
   * - cutoff_error_pct
     - largest difference of the model from the transistors (row model_cutoff)
   * - cutoff_worst_code, cutoff_worst_temp_c
     - the case of that difference
   * - model_code, transistor_code
     - the tester's search at 27 C and 3.3 V on the model and on the whole filter
   * - trimmed_f3db_mhz
     - whole filter at 27 C and 3.3 V with the model's code, at -3.0 dB as the trimmed bench takes it (row trim_by_model)
   * - search_drop_code{c}_db
     - drops of the transistor search

The bench's figures below are from the schematic with the extracted
integrator core, ``signoff sim signoff/foslogfilter.toml model --corner
CORNER -j 1``.

.. list-table:: Model against the transistors at tt (commit ba78e3f), MHz
   :header-rows: 1

   * - Code
     - -40 C, model / transistors
     - 27 C, model / transistors
     - 125 C, model / transistors
   * - 0
     - 3.1639 / 3.1696 (-0.18%)
     - 3.2428 / 3.2463 (-0.11%)
     - 3.0695 / 3.1694 (-3.15%)
   * - 16
     - 4.6111 / 4.6133 (-0.05%)
     - 4.7234 / 4.7209 (+0.05%)
     - 4.6443 / 4.6909 (-0.99%)
   * - 31
     - 5.9878 / 5.9697 (+0.30%)
     - 6.1304 / 6.0757 (+0.90%)
     - 6.2679 / 6.2723 (-0.07%)

At tt the tester's search gave code 15 on the model and on the transistors,
and the transistors at code 15 gave trimmed_f3db_mhz = 4.62691. The run took
32.5 minutes on one thread, 18 of them in the block runs of that commit, which
solved every operating point of a temperature in one deck without a start.

**model_cutoff** (at most 2%)

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure
   * - 1
     - block runs with ideal I_A, I_X and sink sources set to the trim_dac's currents into stand-in loads, input stage and output mirror lags, leads following 1 / I_A
     - 5.05% at tt, at code 0 and 125 C; the model 1.5% to 2% low at 27 C and 3% to 5% high at 125 C (model bench at tt on the working copy before commit a9c0cba)
   * - 2
     - the trim_dac drives the integrators in the block run, over the top level's 50 fF wire loads on the I_A and I_X nets
     - 3.15% at tt, at code 0 and 125 C, every other case within 1% (model bench at tt, commit ba78e3f)
   * - 3
     - w / I_A and the loss of each integrator fitted over codes 0, 16 and 31 as A + B / I_A, like the leads, where attempt 2 held their code 16 values
     - 0.58% at tt (code 31, 27 C), 0.59% at slow_cold (code 16, 125 C) and 1.96% at fast_hot (code 31, 125 C), met at every corner (model bench at the working copy of commit a48c200 at tt and fast_hot and at commit a8a93e1 at slow_cold, one thread each)

The trim_dac's outputs load the I_A and I_X nodes with their own capacitance
and output impedance, which ideal sources leave out. With them the stage 3 to 5
leads rose by 0.5 to 1.2 ns, the unity-gain frequencies at 125 C fell by up to
10% at stage 5, and the error at 27 C fell from 1.8% to 0.1% at code 0. What
is left sits at code 0 and 125 C. There the stage 5 run gives a unity-gain
frequency 5% below that of stage 4 (3.72 against 3.92 MHz), whose I_A is the
same, while the two agree within 0.3% at 27 C. The model holds w and the loss
at their code 16 values, so a stage whose gain per ampere changes with the
code at 125 C is not followed. The next step is to take w and the loss of each
code, like the leads.

.. list-table:: Model against the transistors, attempt 3, MHz (model / transistors)
   :header-rows: 1

   * - Corner, code
     - -40 C
     - 27 C
     - 125 C
   * - tt, 0
     - 3.1697 / 3.1696
     - 3.2516 / 3.2463
     - 3.1804 / 3.1694
   * - tt, 16
     - 4.6102 / 4.6133
     - 4.7168 / 4.7209
     - 4.7074 / 4.6909
   * - tt, 31
     - 5.9810 / 5.9697
     - 6.1108 / 6.0757
     - 6.2800 / 6.2723
   * - slow_cold, 0
     - 2.4325 / 2.4392
     - 2.4985 / 2.5049
     - 2.4648 / 2.4728
   * - slow_cold, 16
     - 3.5378 / 3.5525
     - 3.6265 / 3.6413
     - 3.5678 / 3.5890
   * - slow_cold, 31
     - 4.5910 / 4.6013
     - 4.7006 / 4.7011
     - 4.7010 / 4.6862
   * - fast_hot, 0
     - 4.2590 / 4.2439
     - 4.3493 / 4.3241
     - 4.2450 / 4.1791
   * - fast_hot, 16
     - 6.1916 / 6.1694
     - 6.2961 / 6.2799
     - 6.3775 / 6.2810
   * - fast_hot, 31
     - 8.0264 / 7.9760
     - 8.1444 / 8.0273
     - 8.5593 / 8.3944

The tester's search found the same code on the model and on the transistors
at every corner: code 15 at tt, 29 at slow_cold and 2 at fast_hot, and the
transistors at that code gave trimmed_f3db_mhz = 4.627, 4.587 and 4.543 MHz
(row trim_by_model, 4.37 to 4.83 MHz, met). The slow_cold run took 41 minutes
on one thread, most of it in stage decks that lost their operating point from
the first start and found it from the next. Signoff's safety net for the model bench is 130 minutes,
three times that run.

Attempt 3 did that, and the error at code 0 and 125 C at tt fell from 3.15% to
0.35%. At fast_hot the model lies above the transistors in every case, by
0.3% to 0.7% at -40 C, 0.3% to 1.5% at 27 C and 1.5% to 2.0% at 125 C, so the
figure there sits just inside the limit. The block runs feed integrator 1
from a 10 Mohm Norton source, where the filter's summing node also carries
the input stage's output and the hpf_output replica; their conductance adds
loss to stage 1 that the model does not take, and at fast_hot and 125 C, where
the currents and the cutoff are highest, that is the first candidate for what
is left. It was not measured.
