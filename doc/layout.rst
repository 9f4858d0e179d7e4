Drawn core
==========

``fh_core`` is drawn by layout/fh_core.tcl from the kit's device generators and measures 93.1 by 58.9 um
(5485.6 um2, the bounding box of the GDS). The floorplan follows the signal from top to bottom. One n-well at ``vdd`` holds a row of 10/1 PMOS units:
XM6 in two halves at the ends, XM5 and XMP0 in the centre around the ``vbp`` capacitor XMF, with a dummy at each end.
Below it lie the input pair in its own n-well tied to ``tail`` (ABBA over BAAB, a dummy at each end of each row), the
mode inverter, the bias units with XMC, the nulling resistor and Cc. The bottom p-tap ring holds the mirror load in
matched groups (dummy, A, BB, AA, BB, AA, BB, A, dummy, each group on its own diffusion because XM3 and XM4 have
their own source resistors), XR3 and XR4 between two dummy resistors, and XM7.

.. image:: plots/fh_core_layout.png

Repairs of the drawing
----------------------

The figures below were read from the GDS that ``make layout`` builds and from Magic's extraction of it
(``make extract``, capacitance only).

.. list-table::
   :header-rows: 1

   * - Item
     - Drawn core
     - First drawn core
   * - Cuts of each via on ``out``, ``vdd`` and ``vss``
     - at least 2 (26 via1 and 2 via2 on ``out``, 75 via1 and 2 via2 on ``vdd``, 9 via1 on ``vss``)
     - 1
   * - ``out`` from XM6 to XM7
     - metal1, via1 and via2 stack, metal3 trunk, metal2; Cc's bottom plate hangs off the trunk
     - through the MIM bottom plate
   * - Metal over XM1 / XM2
     - metal2 9.6 / 9.6 um2, no metal3
     - metal2 5.9 / 6.1 um2, metal3 9.6 / 6.6 um2
   * - ``out`` to ``vbp``
     - 20.6 fF, of which about 19 fF are the generator's local interconnect beside XM6's gates
     - 24.0 fF, with the ``out`` strap over the PMOS gate bar
   * - ``vbp`` to ``vdd``
     - about 1 pF of XMF beside the gates' own, and 68 fF of wiring
     - the gates' own

``out`` no longer runs over the PMOS gate bar or along ``vbp``. It crosses ``vbp``'s metal2 drop once. The rest of
the coupling lies inside XM6, in every drawing from the kit's generator (doc/failures/layout-out-vbp-coupling.rst).

What the drawing costs
----------------------

At fs_hot in fast mode the settle bench reads 31.90 ns up and 22.35 ns down with ``fh_core`` as its schematic, and
31.92 ns up and 22.32 ns down with its extraction (``signoff sim signoff/fujara_hold.toml settle --corner fs_hot --at
slow=0``, with and without ``--schematic``, revision 88af011). The first drawn core cost 6.1 ns there (37.7 against
43.8 ns), most of it through the 24 fF from ``out`` into ``vbp``. With the bias diode at twice its first current and
XMF on ``vbp``, the same coupling leaves no visible tail.

.. image:: plots/settle_fs_hot_drawn.png

The plot (doc/plots/plot_drawn.py, which reruns both decks with the waveforms written out) shows the step up on a
logarithmic scale. Both netlists leave the 0.8 mV band at 32 ns. The extracted core crosses its final value near
37 ns and overshoots by 0.1 mV.

Elsewhere the drawing costs more. ``make schematic`` at revision 06d592d (circuits of revision 1e65a7e) against the
CI run of revision 1e65a7e gives, in fast mode, 23.50 against 23.59 ns at ss_cold, 24.22 against 28.38 ns at ff_hot
and 18.97 against 25.42 ns at tt, and in slow mode 64.3 to 80.2 ns against 71.6 to 88.7 ns, schematic first. Every
figure is within the specification's limits and the design's targets. Which extracted coupling costs the 6.5 ns at tt
was not run apart.

The Miller capacitor's plate coupling
-------------------------------------

Magic's extraction puts coupling between the Miller capacitor's plates beside the kit's own model of the capacitor.
Extracted alone (``make mim-check``), the 20.3 um capacitor carries 36.9 fF between its plates beside the device, about
what bare metal3 and metal4 plates of its size give (34.6 fF). The kit's model already holds the whole plate
capacitance, so every extracted bench simulates Cc about 4 % large. The sample loop, whose margin is least at ff_hot,
reads 64.58 deg as extracted and 63.38 deg with those 36.9 fF taken off (records/plate_coupling.py ff_hot). The item
stands in signoff/pending as a tool item, with both figures.
