Bias recovery tail on the step up
=================================

With the pair at 40 uA a side, Cc at 0.84 pF and the nulling resistor in place, the schematic settled in 29.7 ns at
fs_hot but in 34.7 ns at fs, 1.62 V, 85 C with nominal passives. The step up crossed its final value near 26 ns,
overshot by about 1 mV and then decayed with about 7 ns, so the last exit of the 0.8 mV band came late. ``vbp`` moved
by 3 mV during the step and decayed at the same rate. Every output step couples into ``vbp`` through the gate-drain
capacitance of XM6, and ``vbp`` recovers with the gates' capacitance over gm of XMP0. Taking out the nulling resistor
or the mirror degeneration left the tail as it was. A capacitor on ``vbp`` helps only when it is large: with the first
drawn sizes 5 pF read 38.5 ns at fs_hot and 10 pF 28.4 ns, against 37.7 ns without one.

XMP0 now carries twice its first current in twice the units, eight units of 10 uA like XM5 and XM6 (80 uA in fast
mode, 20 uA in slow mode, XMN1 and XMN2 doubled with it), which halves both the bump and its decay. The step up at
fs_hot no longer overshoots, and fast settling at fs, 1.62 V, 85 C fell from 34.7 to 25.8 ns on the schematic. The cost is 40 uA in fast mode and 10 uA in slow mode.
With the faster recovery, a 1 pF capacitor from ``vbp`` to ``vdd`` (XMF) moves fast settling at fs_hot by less than
0.3 ns.
