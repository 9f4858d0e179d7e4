First hold after a fast supply ramp
===================================

After a 10 ns supply ramp the clock starts 50 ns before the first hold, and the amplifier is not yet regulating when
it comes. At tt in fast mode ``vout`` is still falling towards ``vref`` at the first ``clk`` rise (0.66 V against
0.60 V). In the first hold the ADC switch closes onto its empty capacitor, ``vout`` falls to 0.37 V and stays there,
and the top plate goes to -0.14 V instead of back to ``vref``. The first sample is then 936 mV off at tt (second
sample 33 mV, third within 8 mV), the feedback switch's dummy, its gate at ``vdd``, sees 109 % of the supply, and the
top plate's n+ diffusions are forward-biased by 0.18 V (start-up bench, revision 0db7af2, extracted core). With a 1 us
ramp the bias settles during the ramp and the first sample is within 8 mV, but the dummy still reads 107.7 % at the
first hold.

The amplifier's slow start points at the bias, whose filters on ``iref`` and ``vbp`` were added for noise. This was not
traced further, and no cure was tried, since any change to the bias needs the drawn ``fh_core`` redrawn and its rows
run again. The start-up figures therefore hold for the ramps that the start-up table gives, and the shortest ramp with
the first sample within 8 mV is recorded with the start-up rows in signoff/pending.
