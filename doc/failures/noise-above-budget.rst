Sampled noise above the budget
==============================

The noise bench estimates 317 to 597 uV rms of sampled noise at ``vout`` (ff_hot in fast mode is the worst), against
the plan's budget of 150 to 190 uV. The budget is a goal of the design, and the specification sets no noise limit.
Nearly all of it is the amplifier's own thermal noise, sampled twice. At tt in fast mode about 56 % of that comes from
the NMOS mirror load (XM3, XM4), whose gm of about 380 uS is twice that of the input pair, 14 % from the ``iref`` diode
through the unfiltered ``vbp`` into XM5 and XM6, and 12 % from the input pair.

The cure is in ``fh_core``: a longer mirror load at a lower gm/Id, so that its gm falls well below gm1, and a filter
capacitor on ``vbp``. Both change the drawn core and its margins at every corner, so neither is made yet, and the
datasheet gives the estimate as it stands.
