Attempts on the sampler_stress row
==================================

The row holds the feedback switch and its dummy to the supply. It is missed because the top plate floats when p2 flips
the bottom plate from a 1.3 V sample onto ``vout``, still at ``vref``, so the top plate dips below ``vss`` while the
dummy's gate is at ``vdd`` (doc/failures/sampler-top-plate-dip.rst). Each attempt below was run with the settle bench
in fast mode at tt, ss_cold and ff_hot, on the extracted ``fh_core`` and the schematics of the other blocks
(``signoff sim signoff/fujara_hold.toml settle --at slow=0``), on a copy of revision 3e7a498 with the attempt's patch
beside this file applied.

=========================  ===========================  ======================  ====================
Attempt                    sampler_stress_pct, %        settle_ns               error_mv
=========================  ===========================  ======================  ====================
Revision 3e7a498           103.2, 106.0, 101.6          34.7, 34.6, 36.5        0.89, 0.30, 1.04
1, slower boost gate       103.3, 102.3, 101.7          35.7, 37.8, 37.0        0.89, 0.30, 1.03
2, ``vref`` at 0.6 V       101.2, 101.8, 101.1          33.8, 34.4, 35.2        0.73, 0.19, 0.94
3, ``vref`` at 0.65 V      101.1, 101.1, 101.1          32.9, 34.8, 34.0        0.58, 0.21, 0.81
=========================  ===========================  ======================  ====================

Each cell gives tt, ss_cold and ff_hot in that order.

Attempt 1 lengthens XMboost in both bootstrapped switches from 0.15 to 0.6 um, so the flip switch closes more slowly
and the amplifier has time to follow. Only ss_cold improves, and the settle time grows by up to 3.2 ns of the 3.5 ns
left. Not adopted.

Attempts 2 and 3 raise ``vref``, which the top plate rests on, so the same dip stays above ``vss``. At 0.65 V the
dip no longer sets the figure. What is left, 101.1 % at every corner, comes from the clock lines' overshoot, the same
cause as the stress row. The higher input level also helps elsewhere. The settle time falls by up to 2.5 ns, the gain
at fs, 1.62 V and 85 C with ``vout`` at 1.3 V rises from 64.5 to 68.9 dB, which meets the gain row at that crossing,
and the sample-phase margin at ss_cold falls only from 65.7 to 64.5 deg. The cost is the tail source at ss_cold, which the plan
keeps at 0.2 V or more (review finding R7). Its drain-source voltage falls from 0.17 V to 0.09 V, below its 0.14 V
saturation voltage, and the tail current from 57 to 46 uA. ``vref`` is a port level of the architecture, so neither
attempt was adopted at first.

Adopted
-------

Revision d1a662c adopts attempt 2, ``vref`` at 0.6 V, for the gain at fs and 85 C (doc/attempts/gain_headroom.rst),
with the feedback switch widened from 16 to 24 um to keep 140 Ohm at ss_cold, and its dummy with it. The tail at lower
current density that this record proposed would need every PMOS unit at that density, since they share one bias line,
and that cost 6 ns of settling in the gain attempts (attempt 1 of doc/attempts/gain_headroom.rst). The settle bench in
fast mode then reads 101.6 % at ss_cold, 101.7 % at tt and 101.6 % at ff_hot, and in slow mode 102.9 % at ss_cold. The
row stands in signoff/pending with these figures. What is left is partly the dip and partly the clock lines' overshoot,
which sets 101.1 % with ``vref`` at 0.65 V.

The top plate's lowest point in range
-------------------------------------

Once the clock lines' high level sits below ``vdd`` by a margin, the dummy reads ``vdd`` less that margin less the top
plate's lowest point, so the row is met while the top plate stays above about ``vss``. The settle bench at revision
1480f92 (extracted core, deck rerun with the plates written out) gives these lowest points.

=========  ==================  ==================  ===========================
Corner     Fast mode, V        Slow mode, V        sampler_stress_pct, fast, %
=========  ==================  ==================  ===========================
tt         0.038               -0.013              102.05
ss_cold    -0.004              -0.034              102.11
ff_hot     0.069               not run             101.87
fs_hot     0.028               not run             101.46
=========  ==================  ==================  ===========================

The slow mode at tt reads 102.38 % and at ss_cold 102.18 %. The lowest point follows the flip of a 1.3 V sample by
about 1.5 ns. The flip first lifts ``vout`` by the charge that Cs brings, and the output stage pulls it back through Cc
below ``vref`` (by 27 mV at ss_cold) before the slew sets in. From the flip on, the top plate's charge is fixed and the bottom
plate sits on ``vout``, so the top plate is ``vref`` less 0.8 of the sample minus ``vout`` at that moment, whatever the
bottom plate did before. In slow mode the amplifier turns later and the dip is 30 to 50 mV deeper.

Attempt 4 adds a 3 by 3 um MIM capacitor from p1b to the bottom plate. When the input switch opens it pulls the bottom
plate down by about 0.1 V and the floating top plate by 85 mV (ss_cold), and p1b rising lifts both back by about 60 mV.
The flip then undoes it, as above. It ran the settle bench in fast mode with the extracted core on a copy of revision
1480f92 with its patch beside this file applied.

=====================  ======================  ======================  ======================  =====================
Attempt                Top plate, lowest, V    sampler_stress_pct, %   stress_pct, %           error_mv
=====================  ======================  ======================  ======================  =====================
Revision 1480f92       0.038, -0.004           102.05, 102.11          100.79, 101.04          0.49, 0.17
4, p1b to bottom       0.033, -0.015           102.10, 102.13          102.36, 102.64          0.43, 0.16
=====================  ======================  ======================  ======================  =====================

Each cell gives tt and ss_cold in that order. The top plate reads 5 to 11 mV lower, because the amplifier enters the
flip from a different point, and the extra load on p1b raises the bootstrapped switches' stress by 1.6 %. Not adopted.
The in-range dip can be lifted only by a ``vout`` that stays at or above ``vref`` through the flip, or by a slower flip,
which the first attempt here shows costs settling. It stands in signoff/pending with the row, and the overrange dip,
which is ten times deeper, is analysed in the attempts on the overrange stress rows.

Attempts 5 and 6, and the p-well on body_low (adopted)
------------------------------------------------------

Attempt 5 put p1e and p1eb on the rails of the switch clocks, 60 to 120 mV inside the supply (attempt 4 on the stress
row, whose patch is stress-attempt-4.patch). At tt in fast mode sampler_stress reads 96.6 %, but the rails' steps reach
the top plate through the feedback switch and its dummy while the output settles, and settling grows by 2 to 24 ns
(failure note Clock rail steps on the top plate). Not adopted.

The adopted change keeps p1e and p1eb rail to rail and puts the feedback switch and its dummy in a p-well on
``body_low``, about 60 mV above ``vss``, so their gates' overshoot past ``vdd`` stays within the supply of the body. The
dummy is 11.5 um, half the switch less 0.5 um, because p1eb now comes from an inverter on ``clk_bar`` and its edge
follows p1e more closely, which left 0.9 mV of held error at tt with 12 um. What is left is the top plate's dip below
``vss`` with the dummy's gate at ``vdd``.

Attempt 6 adds a second dummy on the output side of the feedback switch (sampler-stress-attempt-6.patch), so that p1e
falling does not pull ``vout`` below ``vref`` before the flip. It ran the settle bench with the extracted core on revision
a797c6c with the patch applied.

=====================  =======================  ======================
Run                    sampler_stress_pct, %    error_mv
=====================  =======================  ======================
Revision a797c6c       100.01, 100.63           0.20, 0.58
6, output-side dummy   100.01, 100.55           0.26, 0.91
=====================  =======================  ======================

Each cell gives ss_cold in fast mode and tt in slow mode. The dip at ss_cold does not move, because it follows the
flip and the ADC switch closing onto its capacitor, not p1e's edge. Not adopted.

The row is met at tt, ff_hot and fs_hot in fast mode and missed by 0.03 % at ss_cold, where the top plate reaches
-0.5 mV. In slow mode, which the row does not hold, it reads 100.6 % at tt. Lifting the dip needs ``vout`` held at or
above ``vref`` through the flip and the ADC switch's closing, or a flip slower than settling allows (attempt 1).
