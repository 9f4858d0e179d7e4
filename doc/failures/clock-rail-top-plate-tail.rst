Clock rail steps on the top plate
=================================

With all six switch clocks on rails 12 kOhm from their supplies (attempts 4 and 5 on the stress row), every clock edge
steps ``clock_high`` down and ``clock_low`` up by up to 0.12 V, and the rails recover with about 29 ns. p1e and p1eb
followed the rails, so during the hold the feedback switch's gate (low) and the dummy's gate (high) carried those
steps onto the top plate through about 7 fF and 22 fF. The settle bench at tt in fast mode (extracted core) read a
1.6 mV overshoot that decayed with the rails' 29 ns, and settling of 32.7 ns up and 39.0 ns down against 25.4 and
14.5 ns before.

p1e and p1eb now swing rail to rail, and only the lines of the bootstrapped switches use ``clock_high``. The feedback
switch and its dummy sit in a p-well on ``body_low``, a level of its own that no edge draws from, so the overshoot of
p1e and p1eb past ``vdd`` stays within the supply of those devices. A first ``body_low`` taken from ``clock_low``
through 50 kOhm carried the pattern of the edges into the p-well and gave a 0.5 mV tail with 120 ns, so ``body_low``
has a bleed of its own from ``vdd``.
