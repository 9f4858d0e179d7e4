Loop bench values lost between analyses
=======================================

The first loop benches kept the clocked levels and the worst margin in vectors, which ngspice keeps in the plot of the
analysis that made them, so they were gone after the next ``tran``, ``op`` or ``ac`` and every level failed. Values that
cross analyses are now kept in ngspice variables.
