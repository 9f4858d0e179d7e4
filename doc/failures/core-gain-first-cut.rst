Amplifier gain below the limit
==============================

The first amplifier, with the lvt pair at L = 1 um and the NMOS at L = 0.5 um, gave 65.5 dB at tt with the output at
0.5 V. The output conductance of the lvt pair limited the first stage to a gain of 24. The pair is now 1.5 um long and
the NMOS mirror and second stage 0.6 um, which raises the first-stage gain to about 41.
