Coupling from out to vbp inside XM6
===================================

The redraw takes ``out`` off the PMOS gate bar (R33). XM6's drains leave the row downwards on metal1, the two halves
are joined below the row, and of ``vbp``'s wiring only its metal2 drop crosses that joiner, once. The extracted
capacitance from ``out`` to ``vbp`` still fell only from 24.0 to 20.6 fF.

Most of it lies inside XM6. The generator runs li over the whole length of every source and drain column, whatever
``diffcov`` or ``full_metal`` asks, and Magic extracts the li's fringe to the gate poly beside it as wiring, 0.54 fF on
each side of a drain column of a 10 um finger, measured on a two-finger cell alone. XM6 has 35 drain sides, about 19.0
fF, and the old drawing had the same. Its ``out`` strap over the gate bar therefore added about 5 fF, and the wiring of
the new drawing adds about 1.6 fF. Moving the joiner from 2 to 2.6 um below the channel, and the tail bus from 0.2 to
0.8 um below XMP0's gate ends, took only 0.18 fF off the total, and a further 1 um for the joiner 0.07 fF.

The 19 fF go with XM6's 350 um of width in any drawing from the kit's generator. XMF's 1 pF from ``vbp`` to ``vdd``,
with the gates' own capacitance, divides it down, as intended when XMF was added.
