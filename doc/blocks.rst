Blocks and interfaces
=====================

Every block is one hand-written SPICE subcircuit in ``cells/``. The leaf cells are
listed in the sign-off configuration. ``integrator`` and ``foslogfilter`` are the
levels above them and are included by the testbenches.

Signal path
-----------

The filter is current mode. A differential current is carried as two sourced
or sunk currents, one per half, on top of a common-mode current. Integrator ``k``
is fed by a PMOS pickoff copy of integrator ``k-1`` at graph level, so every
copy out of node ``k`` carries ``1/s_k`` of that node's current. With node
scales ``s_1 = 3``, ``s_2 = 2`` and ``s_3 = s_4 = s_5 = 1`` the loop currents are
``I_A,k = b_k s_k I_unit`` with ``I_unit = 2 pi 4.6 MHz C V_T = 3.74 uA`` at
``C = 5 pF``. trim_dac lifts every I_A by 5% over these figures, because the
junctions of the output devices add to each 5 pF capacitor node.

I_A of integrators 4 and 5 carries the factor ``1/a_k`` of their input copies.
The common-mode columns were taken on the first cut, before the input ratios and
the doubled internal scale.

.. list-table:: Nominal currents per half at code 14, typical corner, before the 5% lift
   :header-rows: 1

   * - Integrator
     - b_k
     - s_k
     - I_A (uA)
     - input common mode (uA)
     - output common mode (uA)
     - pickoff copy ratio
   * - 1
     - 3.2361
     - 3
     - 36.3
     - 46
     - 41
     - 1/3
   * - 2
     - 1.6180
     - 2
     - 12.1
     - 13.6
     - 12.8
     - 1/2
   * - 3
     - 1.0000
     - 1
     - 3.74
     - 6.4
     - 4.9
     - 1
   * - 4
     - 0.6180
     - 1
     - 4.62
     - 4.9
     - 3.4
     - 1
   * - 5
     - 0.3090
     - 1
     - 4.64
     - 3.4
     - 2.0
     - 1

Ports
-----

.. list-table:: integrator (parameter ``lead``: total Nx of the phase-lead replica)
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - inp, inn
     - current input
     - loop input diodes (one VBE); the pickoff copy of the previous stage and the trim_dac I_A sink meet here
   * - outp, outn
     - current output
     - output collectors, sinking, held by the pickoff cascode
   * - iap, ian
     - current input
     - I_A sourced by trim_dac into the two-VBE loop nodes
   * - ixp, ixn
     - current input
     - I_X sourced by trim_dac into the capacitor nodes
   * - vcas2
     - bias
     - gate of the hv NMOS cascodes on collectors whose base sits at two VBE
   * - vdd, vss
     - supply
     -

The pickoff of stage ``k`` feeds integrator ``k+1`` at ``a_(k+1)`` of its graph
level (parameter ``next``). Stages 3 and 4 copy at 1/2 and 1/4 into integrators 4
and 5, whose I_A and input sink are raised by 2 and 4 so that the graph gain and
the output swing of those stages are unchanged. The feedback copies stay at
``1/s_k``. The internal full scale is twice the pin scale: the input fold has a
gain of 2, the output mirror a ratio of 1/2, and the HPF replica takes one
eighth of the summing-node current, so the pins keep a small-signal scale of
36 uA peak differential (LPF) and one quarter of it (HPF).

.. list-table:: pickoff parameters
   :header-rows: 1

   * - Parameter
     - Values
     - Meaning
   * - ratio
     - 3, 2, 1
     - input units per copy unit, the feedback copy is ``1/ratio``
   * - next
     - 1, 1/2, 1/4
     - width of the next-stage copy in copy units
   * - unit
     - 1, 1/2
     - width of the mirror unit as a fraction of 36 um

.. list-table:: pickoff
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - inp, inn
     - current input
     - sources of the hv NMOS cascodes, tied to an integrator's outp and outn
   * - nextp, nextn
     - current output
     - sourced copies at next/ratio to the next stage
   * - fbp, fbn
     - current output
     - sourced copies at 1/ratio to the summing node, crossed at the top level
   * - vcas1
     - bias
     - gate of the input cascodes
   * - vdd, vss
     - supply
     -

.. list-table:: input_stage
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - inp, inn
     - voltage input
     - from the pins, common mode vicm
   * - sump, sumn
     - current output
     - sourced into the summing nodes, 36 uA signal peak per half on 48 uA of fold DC, less the 41 uA DC sink; sump rises with inp
   * - ibias
     - current input
     - 10 uA sourced by ptat_bias
   * - vdd, vss
     - supply
     -

.. list-table:: output_mirror and hpf_output
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - inp, inn
     - current input (output_mirror)
     - sourced copies of integrator 5
   * - xp, xn
     - voltage input (hpf_output)
     - the summing nodes, that is the input diodes of integrator 1
   * - outp, outn
     - current output
     - sinking from lpp and lpn, or from hpp and hpn
   * - vbcas
     - bias (hpf_output)
     - base of the npn cascodes
   * - vss
     - ground
     -

.. list-table:: ptat_bias
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - iref
     - current output
     - 10 uA PTAT at 27 C, sourced into trim_dac
   * - ibin
     - current output
     - 10 uA PTAT at 27 C, sourced into input_stage
   * - vcas1
     - bias
     - about VBE + VGS + 0.25 V, hv NMOS cascode gates over grounded-emitter npn collectors
   * - vcas2
     - bias
     - about 2 VBE + VGS + 0.1 V, hv NMOS cascode gates over npn collectors whose base is at two VBE
   * - vbcas
     - bias
     - about 2 VBE, npn cascode bases
   * - hold
     - logic input
     - from trim_dac, high while the I_A sinks come up; holds vcas1 one VBE up and vcas2 on vbcas
   * - vdd, vss
     - supply
     -

.. list-table:: trim_dac
   :header-rows: 1

   * - Port
     - Kind
     - Description
   * - iref
     - current input
     - PTAT master from ptat_bias
   * - trim4 to trim0
     - logic input
     - static code, VDD-level CMOS, trim4 is the MSB
   * - ia1p to ia5n
     - current output
     - I_A,k sourced into integrator k, each half
   * - ias1p to ias5n
     - current output
     - I_A,k sunk from the input of integrator k, each half
   * - ix1p to ix5n
     - current output
     - I_X,k sourced into the capacitor nodes of integrator k, each half
   * - hold
     - logic output
     - high at power-up until the I_A sinks carry about 70% of their current, to ptat_bias
   * - vdd, vss
     - supply
     -

Port order of trim_dac: ``iref trim4 trim3 trim2 trim1 trim0``, then
``ia1p ia1n`` to ``ia5p ia5n``, ``ias1p ias1n`` to ``ias5p ias5n``,
``ix1p ix1n`` to ``ix5p ix5n``, then ``hold vdd vss``.

The master current is ``I_unit (36 + code)`` scaled, so every output moves by the
same ratio between codes. Code 14 gives the currents of the table above, with
the 5% lift, at the typical corner.
