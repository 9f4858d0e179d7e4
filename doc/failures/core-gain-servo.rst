False operating point in the gain bench
=======================================

An unbounded linear servo in the amplifier's own gain bench converged to an input of -88 V after the output level was
changed with ``alter``. Such a bench needs a bounded servo, or a fresh operating point at each level. The project's gain
bench sets the output level by parameter, so each level gets its own operating point, and the deck fails when the
output is more than 10 mV from its level.
