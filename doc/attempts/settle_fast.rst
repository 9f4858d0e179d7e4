Attempts on fast settling at the slow, hot, low-supply end
==========================================================

The first drawn core settled in 43.8 ns at fs_hot (fs, 1.62 V, 85 C, passives high) on its extraction and in 37.7 ns
with ``fh_core`` as its schematic, against the specification's 40 ns and the design's 36 ns target at every crossing
with mismatch. The constant bias current gives the least gm at that end. Every attempt below ran the settle bench in
fast mode on the schematic (``signoff sim ... settle --corner fs_hot --at slow=0 --schematic``, and the crossings
fs_lowv_hot and ss_lowv_hot_passives_high from ``make crossings``' configuration), with the loop benches at ff_hot
for its cost, since the sample loop at ff_hot in slow mode has the least margin.

.. list-table::
   :header-rows: 1

   * - Change
     - fs_hot / fs_lowv_hot
     - Cost, or why it was dropped
   * - First core (schematic)
     - 37.7 / 36.5 ns
     - sample loop at ff_hot 64.4 deg fast, 65.6 deg slow
   * - 1. I5 80 uA, pair 40 um, Cc 0.68 pF behind 700 Ohm
     - 33.8 / 32.3 ns
     - dropped: sample loop at ff_hot 60.9 deg in slow mode (doc/failures/core-nulling-resistor-margin.rst)
   * - 2. I5 70 uA, pair 40 um, Cc 0.72 pF behind 820 Ohm
     - 26.8 / 34.4 ns
     - dropped: a 1 to 5 mV tail from the output step on ``vbp`` sets the figure at nominal passives
   * - 3. As 2 with the pair at 32 um and 900 Ohm
     - 30.6 / 31.7 ns
     - dropped: gain at ss, 1.62 V, 85 C below the 72 dB budget, tail headroom at ss_cold 0.115 V
   * - 4. As 1 with the degenerated mirror load and the ``iref`` filter, Cc 0.76 to 0.99 pF
     - 34.0, 29.7, 34.8, 40.1 ns at fs_hot for 0.76, 0.84, 0.89, 0.99 pF; 34.7 ns at fs_lowv_hot for 0.84 pF
     - dropped: the same tail; a 1 mV overshoot decays with ``vbp``'s 7 ns (doc/failures/core-bias-recovery.rst)
   * - 5. As 4 at 0.84 pF with XMP0 at twice its first current
     - 32.2 / 25.8 ns
     - the tail is gone; sample loop at ff_hot 65.3 deg
   * - 6. As 5 at 0.80 pF, 1 pF from ``vbp`` to ``vdd``
     - 29.2 / 22.9 ns
     - dropped: sample loop at ff_hot 62.1 deg on the extracted core once Magic's plate coupling is taken off
       (doc/failures/core-miller-plate-coupling.rst)
   * - 7. As 6 at 0.84 pF (the resized core)
     - 31.9 / 25.5 ns on the extracted core
     - adopted; 0.53 mA at tt in fast mode and 0.142 mA in slow mode

The slew rate and GBW alone could not reach the target. A faster first stage makes the step on ``vbp`` larger, and the
tail it leaves decays with ``vbp``'s own time constant, so the figure moved by several nanoseconds with small changes
of Cc as the overshoot met or missed the band's edge. Halving that time constant with the bias diode's current made
the approach a clean exponential at every crossing.
