thd, second attempt
===================

Change: a standing 5 uA added to each input of the output mirror, so that its
low-current half stays fast at the class-AB troughs. The change was made on a
copy of the top level run by the thd testbench, and was not kept.

Figure: THD 1.62% at tt, -35.8 dB, no change from the first attempt (thd bench,
schematic, code 16). The slow low-current half of the output mirror is
therefore not where the third harmonic comes from.

Design notes, section "Missed rows", thd, attempt 2.
