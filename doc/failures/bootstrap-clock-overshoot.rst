Bootstrap stress above the supply
=================================

In the whole circuit the stress figure reads 105.8 % at tt in fast mode, set by the input switch's bottom-plate reset
device when the input switch turns off. Its gate (p1b) rises more than 30 mV past ``vdd``, because the coupling
capacitors inside the switch push the 2 V swings of the boosted nodes back into the clock lines, and the clock drivers
overshoot by 6 to 13 mV on their own. Every device of the switch with a gate on a clock line and its other terminals on
the opposite rail sits at exactly 100 % by construction, so any overshoot reads above the limit.

The switch alone reached 100.01 to 100.1 % with stiff drivers and about 100.8 % with 100 Ohm drivers. Two further
attempts lowered the clock high level and raised the switch's off-state floor. They reached the limit, but brought
junction forward bias and regressions, and are recorded in doc/attempts/stress.rst. The row stands in signoff/pending.
