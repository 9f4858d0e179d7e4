First rule check of the core layout
===================================

The first build of ``fh_core`` had 71 errors in Magic's full rules, of four kinds. The contact strips of each tap ring
ran into the corners, where the licon and mcon arrays of two sides came closer than 0.17 and 0.19 um. They now stop
0.3 um short of the ring's corner. The metal1 that joins the mirror load's first drain column to its gate bar reached
the bar's height but not the bar, and left a 0.05 um gap; it now runs along the bar to the next gate. The gate contacts
that stay unused on the 0.15 um devices (the branch switches and the mode inverter) are under the metal1 minimum area,
so each one is widened. The metal3 of the stacked vias that lift stage1 to the Miller capacitor's top plate was under
the metal3 minimum area and is now a 0.6 um square. The layout then passed Magic's rules and the kit's KLayout deck.
