Clock-to-p2 delay budget
========================

With the cross-coupled NAND pair fed back from the output pins, the output stages sat inside the loop and ``clk`` to p2
took 1.79 ns at ss_cold against the 2 ns limit, which left no room for the slower split-gate drivers. The feedback is now
taken from internal nodes ahead of output stages with matched delays, which gives 1.75 ns with the split-gate drivers.
