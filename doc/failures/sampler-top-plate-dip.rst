Top plate below vss in the hold phase
=====================================

When the flip switch closes, the bottom plate of Cs moves from the sampled input to ``vout``, which still sits at
``vref`` from the sample phase. The top plate follows with the feedback factor of about 0.8 until the amplifier has
slewed ``vout`` to the held value. After a 1.3 V sample the top plate dips to -67 mV at tt, and the dummy beside the
feedback switch, whose gate p1eb is at ``vdd`` in the hold phase, sees 103.7 % of the supply (settle bench, fast mode).
After a sample at ``vdd`` the held value lies above the amplifier's output range, so the top plate stays near -0.45 V
for a few nanoseconds and the dummy sees 120 to 127 %.

The dip does not depend on the sample-phase clock order (103.8 % at tt with the old order). Candidate fixes are a flip
switch that closes slowly enough for the amplifier to follow, a higher ``vref``, or a lower gate level for the dummy.
None of them is made yet, so the rows sampler_stress and overrange_sampler_stress fail.
