Switch left on after a sample at vdd
====================================

Revision a797c6c put the switch clocks on ``clock_high``, 12 kOhm from ``vdd`` with a 2.4 pF reservoir, and took
XMrelease's source and each reset's floor off the rails. The CI run of revision 40aac64 then read overrange_recovery at
270.5 mV at ss_cold in fast mode and 266.9 mV in slow mode, where revision 1480f92 read 0.12 mV. The overrange bench at
ss_cold on a797c6c reads 269.0 mV as well, so the change came with the rails and not with the later well devices.

A rerun of that deck with the switch nodes written out shows the input switch failing to open after the sample at
``vdd``. With ``in`` at 1.62 V the bottom plate sits at 1.62 V, above ``clock_high``, so ``drive`` cannot rise above
the bottom plate and XMdischarge stays off. The gate must then wait for XMreset to pull the bottom plate a threshold
below ``drive``. The turn-off edges pulled ``clock_high`` from 1.54 to 1.45 V, the reset's floor rose to 0.53 V and
lifted XMreset's threshold through the body, and the gate stalled at 2.0 V. When p2 closed, the flip switch took the
bottom plate to ``vout``, the input switch came fully on again and ``vin`` fought the amplifier through the whole hold.
The flip switch then failed the same way at the end of that hold, so the next in-range sample was held 270 mV low.

A turn-off with the input at ``vdd`` was always a race between XMreset and the input's source. Revision 1480f92 reads
99 mV at ss_cold with ``vdd`` at 1.52 V, below the specification's range, so its margin was small too. Each of three
changes cures the case at 1.62 V with both a 1 kOhm and a 10 Ohm source (hand reruns of the overrange deck at ss_cold
in fast mode): a 3 pF floor (0.45 mV), XMrelease back on ``vdd`` (0.44 mV) and a 9.6 pF reservoir on ``clock_high``
(0.74 mV, and 0.65 mV from 10 Ohm). The reservoir is adopted, because XMrelease on ``vdd`` brings back the stress it
was moved for and the larger floors cost twice their area, and because a stiffer ``clock_high`` also widens the margin
against load on the switch clocks that attempt 7 on the startup_junction row found. A clamp from the bottom plate to
``vss`` enabled by ``onb`` did not help (269 mV), because the stalled gate, not the bottom plate, holds the switch on.
With ``vdd`` at 1.52 V, below the range, the adopted circuit reads 71 mV there against 99 mV for revision 1480f92, so
the margin is again that of the circuit before the rails and no wider.
