Short non-overlap gap at ff_hot
===============================

With the first feedback taps the p1e-to-p1 lead was 0.297 ns at ff_hot, and after the taps were moved the p1-to-p2 gap
at tt was 0.336 ns, which shrinks below the 0.3 ns floor at ff_hot. The inverters in the NAND pair's feedback are now
0.6 um long, which holds each gap near 0.34 ns at ff_hot, and long channels vary less across corners.
