thd, third attempt
==================

Change: the input copies of integrators 4 and 5 at a_4 = 1/2 and a_5 = 1/4 of
graph level with their I_A raised to match, every I_A source and sink
degenerated, the internal full scale doubled (1:2 fold, 2:1 output mirror, 47 uA
standing at the summing node), half-width mirrors in the stage 4 and 5
pickoffs and a stage 1 lead of 5.

Figures (thd bench on copies of the schematic, code 16):

.. list-table::
   :header-rows: 1

   * - Corner
     - THD (dB)
   * - tt
     - -36.17
   * - slow_cold
     - -37.03
   * - fast_hot
     - -33.35

The best figure of the attempt, -38.37 dB at tt, belongs to internal scale 1,
which misses dynamic_range by 3.6 dB. Each step of internal scale trades about
1 dB of THD for 3 dB of dynamic range, and the sum of dynamic range and the THD
magnitude stands at 97 dB at tt against the 106 dB that both rows need.

Analysis: every node that carries the logarithm of a class-AB current (the
two-VBE and capacitor nodes of integrators 4 and 5, and the pickoff mirror
gates) takes a charge current that is a distorted copy of the signal's
derivative, set by its capacitance and the depth of the swing, not by the
current at the bottom of the swing. Substitution runs put 1.9 dB in the stage 5
mirror and about -38 dB in the integrators of stages 4 and 5. Reaching -46 dB at
the doubled scale needs about 10 dB less charge error in those stages, for
example a pickoff whose gate charge comes from a bias-current buffer, which the
hv PMOS stack does not leave room for at 3.0 V.

The sign-off run of commit 5ea04c0 (schematic with the extracted core) gives
-36.89 dB at tt, -40.49 dB at slow_cold and -33.85 dB at fast_hot.

Design notes, sections "Missed rows", thd, attempt 3, and "Signal levels, third
attempt".
