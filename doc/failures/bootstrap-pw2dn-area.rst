Isolated p-well diode stalls the simulator
==========================================

The kit's pw2dn diode divides its series resistance by the junction area, so at the real area of the switch's p-well
(about 60 um2) the diode had a conductance near 1e11 S. Every transient stopped with a time step too small, and the
diode injected false currents of microamperes into the bottom plate. The p-well bottom is entered as an equivalent
perimeter (area 1e-6 um2, perimeter 93 um), whose capacitance matches the area entry within 10 % from -0.3 to -1.8 V.
