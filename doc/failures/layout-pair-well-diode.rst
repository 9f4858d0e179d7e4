Pair well diode missing from the extraction
===========================================

The schematic holds XD1, a ``sky130_fd_pr__model__parasitic__diode_ps2dn`` from ``vss`` to ``tail`` for the junction
of the input pair's n-well, which is tied to ``tail``. Magic's extraction rules for sky130A build that device only from
the photodiode marker layer, and an n-well over the substrate gives no device at all. The extracted core therefore has
no XD1, and LVS fails on it and on nothing else:

    model__parasitic__diode_ps2dn: 0 in the layout, 1 in the schematic (parallel ones as one); in the layout, port vss
    lacks 1 model__parasitic__diode_ps2dn pin 1; unmatched nets of the layout: well@(0.8,10.515) (1 pfet_01v8
    source/drain, 2 pfet_01v8_lvt body, 2 pfet_01v8_lvt source/drain); unmatched nets of the schematic: xamp/tail
    (1 model__parasitic__diode_ps2dn pin 2, 1 pfet_01v8 source/drain, 2 pfet_01v8_lvt body, 2 pfet_01v8_lvt source/drain)

Every transistor and the capacitor match. The drawn well is 17.4 by 20.61 um, 359 um2 with 76 um of perimeter, against
the schematic's estimate of 300 um2 and 80 um. The extracted netlist carries the well as 40 fF of plain capacitance
from ``tail`` to ``vss``, with no junction, and the gain row runs on that.

The fix is in the schematic. XD1 was an estimate of a junction that only the drawn well can give, as the wire loads
are estimates of routes, and every bench now simulates the extracted core, which carries the well. XD1 is removed from
``fh_amp``, and LVS matches. The tail never falls below ``vss``, so the junction is never forward-biased and its
capacitance is all that the benches need. A photodiode marker in the layout would only have imitated the device.
