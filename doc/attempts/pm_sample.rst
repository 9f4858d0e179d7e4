Attempts on the sample loop's margin target
===========================================

The design's target is at least 63 deg of phase margin in both loops, both modes, at every crossing; the
specification's limit is 60 deg. The sample loop has the least margin, in slow mode, where gm7 is a quarter and the
nulling resistor's zero adds little. Magic's extraction puts the Miller capacitor's plate coupling beside the kit's
device, which already holds it (doc/layout.rst), so the margins below are given as extracted and with that coupling
taken off (records/plate_coupling.py, which reruns loop_sample on a copy of the extracted netlist without it).

.. list-table::
   :header-rows: 1

   * - Core
     - Sample loop, worst
     - Outcome
   * - 1. I5 80 uA, pair 40 um, Cc 0.68 pF behind 700 Ohm, schematic
     - 60.9 deg at ff_hot, slow mode
     - dropped (doc/failures/core-nulling-resistor-margin.rst)
   * - 2. As 1 with the degenerated load, XMP0 doubled, 1 pF on ``vbp`` and Cc 0.80 pF, extracted
     - 63.36 deg as extracted and 62.13 deg without the plate coupling at ff_hot, slow mode
     - dropped (doc/failures/core-miller-plate-coupling.rst)
   * - 3. As 2 with Cc 0.84 pF, extracted (the resized core)
     - 64.58 and 63.38 deg at ff_hot; 63.87 and 62.68 deg at tt_passives_low_hot (tt, 1.8 V, 85 C, passives low), slow
       mode
     - adopted; the target is missed by 0.32 deg at tt_passives_low_hot without the plate coupling

The figures of attempt 3 are from records/plate_coupling.py at revision e77de18 (ff_hot on signoff/fujara_hold.toml,
tt_passives_low_hot on the configuration of ``make crossings``). The low end of the passives makes Cc smaller there,
and the next step, Cc at 0.89 pF, settled in 34.8 ns at fs_hot on the schematic against 29.7 ns for 0.84 pF
(doc/attempts/settle_fast.rst), which leaves too little of the 36 ns target for mismatch. The target stays open in
the plate-coupling item of signoff/pending with its figures; the specification's 60 deg holds at every crossing.
