Sample-loop margin behind the Miller capacitor's plate coupling
===============================================================

With Cc at 0.80 pF the sample loop read 63.36 deg at ff_hot in slow mode on the extracted core, just above the
design's 63 deg target. Magic's extraction puts metal3-to-metal4 coupling between the capacitor's plates beside the
kit's own model of the capacitor, which already holds the plates' whole capacitance: the capacitor extracted alone
shows 35.2 fF between its plates at 19.8 um (``make mim-check``), about what bare metal3 and metal4 plates of that size
give (32.9 fF). Taken off the extracted netlist (records/plate_coupling.py), the same loop read 62.13 deg.

Cc is now 0.84 pF (20.3 um). The sample loop at ff_hot reads 64.58 deg as extracted and 63.38 deg without the 36.9 fF
of plate coupling, and fast settling at fs_hot on the extracted core went from 28.9 to 31.9 ns.
