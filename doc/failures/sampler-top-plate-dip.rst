Top plate below vss in the hold phase
=====================================

When the flip switch closes, the bottom plate of Cs moves from the sampled input to ``vout``, which still sits at
``vref`` from the sample phase. The top plate follows with the feedback factor of about 0.8 until the amplifier has
slewed ``vout`` to the held value. After a 1.3 V sample the top plate dips to -67 mV at tt, and the dummy beside the
feedback switch, whose gate p1eb is at ``vdd`` in the hold phase, sees 103.7 % of the supply (settle bench, fast mode).
After a sample at ``vdd`` the held value lies above the amplifier's output range, so the top plate stays near -0.45 V
for a few nanoseconds and the dummy sees 120 to 127 %.

The dip does not depend on the sample-phase clock order (103.8 % at tt with the old order). The top plate floats
when p2 closes, by design, so it must move with the bottom plate. The bottom plate shares its charge with the output
node, which holds about 1 pF of amplifier drains, Cc and switch junctions against the 0.2 pF of Cs in series with
the top plate's parasitics, so it falls by nearly all of ``vin - vref`` and the top plate by about 0.8 of that. The
top plate stays at or above ``vss`` only while that is below ``vref``, which holds for inputs up to about 1.2 V. A flip
switch slow enough for the amplifier to follow would take several nanoseconds from a settle time with 4 to 6 ns of
margin. Revision d1a662c raises ``vref`` to 0.6 V, as far as the tail at ss_cold allows, and the settle bench then reads
101.6 to 101.7 % in fast mode and 102.9 % in slow mode at ss_cold. The rest of the cure belongs to the sampling network,
so the rows sampler_stress and overrange_sampler_stress stand in signoff/pending with their figures
(doc/attempts/sampler_stress.rst, doc/attempts/overrange.rst).
