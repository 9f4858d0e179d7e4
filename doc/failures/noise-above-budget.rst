Sampled noise above the budget
==============================

The noise bench estimates 317 to 597 uV rms of sampled noise at ``vout`` (ff_hot in fast mode is the worst), against
the plan's budget of 150 to 190 uV. The budget is a goal of the design, and the specification sets no noise limit.
Nearly all of it is the amplifier's own thermal noise, sampled twice. At tt in fast mode about 56 % of that comes from
the NMOS mirror load (XM3, XM4), whose gm of about 380 uS is twice that of the input pair, 14 % from the ``iref`` diode
through the unfiltered ``vbp`` into XM5 and XM6, and 12 % from the input pair.

The resized core has a degenerated mirror load (doc/failures/core-mirror-degeneration.rst), a filter capacitor on
``iref`` (doc/failures/core-bias-filter.rst), a wider input pair at more current and a larger Cc. Its figures are in
the datasheet and the pending list, against the design's target of 300 uV rms at tt in fast mode.
