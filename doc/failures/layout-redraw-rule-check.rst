First rule check of the redrawn core
====================================

The first build for the new sizes had 30 errors in Magic's full rules, of three kinds. The two rows of XMC face each
other with their gate contacts, which the first build put 0.2 um apart, so that their poly contacts, li and mcon
overlapped. The upper row now sits 0.4 um higher, its contacts 0.6 um from the lower row's, and one metal1 bar covers
both. The branch switches are 0.15 um multi-finger devices, for which the generator puts the gate contacts of alternate
fingers at the two ends even when ``botc 0`` is asked for. The single top bar of the first build sat 0.135 um from the
columns. Both ends now carry a bar, joined beside the device, and the sources and drains leave on metal2. The two-cut
vias that take each source of the PMOS row up to the ring were laid along the ring, and where two strips meet their
source columns are 0.7 um apart, so the metal2 of neighbouring vias came within 0.02 um. They now stand across the
ring.

The second build had 8 errors, where the metal1 that ties each dummy's gate in the PMOS row to the ring, 0.96 um wide,
ran into the now upright vias beside it. It is 0.4 um wide, and the core passes Magic's rules and the KLayout deck.
