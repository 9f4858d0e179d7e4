Loop bench ties lost to leakage at 85 C
=======================================

At 1.62 V and 85 C with ``vout`` at 1.3 V, the hold-phase loop bench read 16 deg at fs (first-cut amplifier), while
a transient of the clocked circuit at the same point, a 10 mV step of ``vref`` in the middle of a hold, overshot by
only 1.2 %. The transient was right.

The loop bench holds the boosted nodes of both switches (gate and boost-capacitor top) at their clocked levels
through 1 GOhm ties. At 85 C the junctions and off devices on a boosted node leak about as much as the tie conducts,
so the flip switch's gate sat at 1.8 V instead of its clocked 2.63 V. The switch was then off in the operating point,
with about 90 kOhm in series with Cs, and that pole near 5 MHz cost the margin. The clocked circuit loses about a
millivolt of its boost to the same leakage in a 50 ns phase.

The bench now adds a servo tie on each boosted node. It is off during the transient that finds the clocked levels,
and for the AC operating point it holds each node at its level exactly, while it acts as an inductance of 1e6 H in
the AC run. The deck fails unless every tied node is within 10 mV of its clocked level. The same bench reads
71.8 deg at that point with the first-cut amplifier.
