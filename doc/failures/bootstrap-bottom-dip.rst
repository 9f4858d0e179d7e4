Bottom plate below vss at turn-on
=================================

At turn-on the gate drew its charge from the top plate while the bottom plate floated, and the bottom plate dipped below
``vss``, up to 100.8 % on the start device. A small NMOS gated by ``on`` now holds the bottom plate at the input while
the gate charges, and the PMOS that drives the gate is slower.
