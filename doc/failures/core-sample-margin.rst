Sample-phase margin with a 0.6 pF Miller capacitor
==================================================

With Cc = 0.6 pF the sample-phase loop had 64.5 deg at ss_cold with a 1.5 pF load, short of the 65 deg target, and
every change that bought gain cost 5 to 7 deg more. Cc is now 0.72 pF, which gives at least 67 deg in the amplifier's
own benches and shortens the settling tail. The cost is slew rate (81 V/us ideal instead of 97) and GBW.
