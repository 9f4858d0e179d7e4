Bootstrap p-well lifted while the clock lines float
===================================================

During a supply ramp the clock generator's latch resolves late, at about 0.83 V of ``vdd`` at tt with a 1 us ramp and
7.5 ns into a 10 ns ramp. Until then p1, p1b, p2 and p2b sit at about a quarter to a third of ``vdd``, so neither the
reset device (gated by ``onb``) nor the devices gated by ``on`` hold the bottom plate. XMcharge, whose gate floats at
about half of ``vdd``, charges the top plate, and the boost capacitor lifts the bottom plate, which is the switch's
p-well, with it. The only path down is the p-well's junction to the n+ diffusions on ``in`` and ``out``, which are
near 0 V, so those junctions carry the charging current at 0.5 to 0.8 V of forward bias.

The start-up bench reads 0.510 V at tt after a 1 us ramp and 0.699 V after a 10 ns ramp, and 0.619 and 0.810 V at
ss_cold (``make startup`` at revision 0db7af2, extracted core). Hand reruns of that deck at tt and ss_cold trace the
largest to XMswitch, XMfollow and XMlift of both switches. Diode-connected NMOS clamps from the p-well to ``in`` and
``out`` take 0.06 to 0.07 V off and no more (attempt 5 in doc/attempts/startup_junction.rst).

Hand reruns for attempt 7 on the startup_junction row showed that the p-well starts to rise before any device
conducts. From the first millivolts of the ramp it sits at 0.65 of ``vdd``, because its junction to the deep n-well on
``vdd`` couples it up against the smaller n+ junctions on ``in`` and ``out``. Clock lines held up from ``vdd`` during
the ramp (attempt 7) take 0.02 to 0.1 V off, and even ideal lines, with both switches held off from the first
instant, leave 0.415 V on a 10 ns ramp at tt. The charging PMOS's n-well also lags ``vdd`` while ``vdd`` is below
about two thresholds, which no clock line reaches. The cure left is in the well structure, the p-well's capacitance to
``vss`` against its junction to the deep n-well, and was not tried. The item stands in signoff/pending under the
startup_junction row.
