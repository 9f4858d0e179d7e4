Clock driver overshoot
======================

The first clock generator drove each phase with a plain inverter, and the outputs went 30 to 44 mV above ``vdd`` and
15 to 31 mV below ``vss``. The gate edge of each driver couples through the gate-drain capacitance of the device that
still holds the rail, and a wider driver does not help, because that capacitance grows as its resistance falls.

Each output stage now has split gates driven by skewed predrivers, so the device that switches on moves first and the
device that lets go moves last. The overshoot fell to about 7 mV above ``vdd`` and 13 mV below ``vss``. What is left
comes through the overlap capacitance of the device that switches on, and it still matters to the bootstrapped switch
(see the note on the switch's stress).
