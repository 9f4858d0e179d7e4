Switch left on after a sample at vdd
====================================

Revision a797c6c put the switch clocks on ``clock_high``, 12 kOhm from ``vdd`` with a 2.4 pF reservoir, took
XMrelease's source off ``vdd`` and reset each switch's bottom plate into a floor of 12 kOhm and 1 pF. The CI run of
revision 40aac64 then read overrange_recovery at 270.5 mV at ss_cold in fast mode and 266.9 mV in slow mode, where
revision 1480f92 read 0.12 mV. The overrange bench at ss_cold on a797c6c reads 269.0 mV as well, so the change came
with the rails and not with the later well devices.

A rerun of that deck with the switch nodes written out shows the input switch failing to open after the sample at
``vdd``. With ``in`` at 1.62 V the bottom plate sits at 1.62 V, above ``clock_high``, so ``drive`` cannot rise above
the bottom plate and XMdischarge stays off. The gate must then wait for XMreset to pull the bottom plate a threshold
below ``drive``. The reset lifted its floor to 0.53 V, which took XMreset's gate drive and raised its threshold through
the body, the turn-off edges pulled ``clock_high`` from 1.54 to 1.45 V, and the gate stalled at 2.0 V. When p2 closed,
the flip switch took the bottom plate to ``vout``, the input switch came fully on again and ``vin`` fought the
amplifier through the whole hold. The flip switch then failed the same way at the end of that hold, so the next
in-range sample was held 270 mV low.

A turn-off with the input at ``vdd`` is a race between XMreset and the input's source. Hand reruns of the overrange
deck at ss_cold in fast mode compared three cures. The recovery after the sample at ``vdd`` reads as follows, in mV.

==================================  ==========  ==========  ==========  ===================
Circuit                             1.62 V      1.57 V      1.55 V      1.55 V, 10 Ohm in
==================================  ==========  ==========  ==========  ===================
Revision 1480f92                    0.12        not run     not run     not run
Floor 1 pF (revision 40aac64)       270.5       not run     not run     not run
Floor 2 pF                          266.5       270.0       278.2       not run
Floor 3 pF                          0.45        2.14        6.98        118.4
Floor 4 pF (adopted)                not run     not run     not run     3.34
``clock_high`` reservoir 9.6 pF     0.74        15.7        281.5       not run
XMrelease back on ``vdd``           0.44        not run     not run     not run
==================================  ==========  ==========  ==========  ===================

At 1.52 V, below the specification's range, revision 1480f92 reads 99 mV, the 4 pF floor 79 mV and the 9.6 pF
reservoir 71 mV. XMrelease on ``vdd`` brings back the stress that it was moved off ``vdd`` for. The 9.6 pF reservoir,
adopted first in revision 7dc04dc, makes ``clock_high`` rise about 115 ns behind ``vdd``, so for the first samples
after a fast ramp neither switch opened and 0.52 mA flowed from ``vin`` in the power-up bench at ss_cold, and it keeps
the least margin at the low supply. The 4 pF floor is adopted in revision 0d30aec. It costs two MIM plates of 44.5 um
square, which can lie over the switches, and leaves ``clock_high`` as fast as before. A clamp from the bottom plate to
``vss`` enabled by ``onb`` did not help (269 mV), because the stalled gate, not the bottom plate, holds the switch on.

The overrange bench at the 24 crossings of the ranges in fast mode, run on a copy of the crossings' configuration
with the bench added (revision 9a69f8d, extracted core), reads a recovery of at most 0.47 mV, at ss, 1.62 V, -40 C.
Slow mode and mismatch were not run there.
