Attempts on the overrange stress rows
=====================================

The overrange bench holds ``vin`` at ``vss`` for one sample and at ``vdd`` for the next. Its rows overrange_stress (the
bootstrapped switches) and overrange_sampler_stress (the feedback switch and its dummy) hold every terminal pair to the
supply. Both are missed after the sample at ``vdd``, for two different reasons.

Where the stress comes from
---------------------------

The waveforms of the overrange bench at tt in fast mode (revision d1a662c, a copy of its deck with the plate and clock
nodes written out) show both events.

When p2 closes after the sample at ``vdd``, the bottom plate falls from ``vdd`` to ``vout``, which still sits at
``vref``. The floating top plate follows it with a feedback factor of about 0.8 and dips to -0.35 V, where the n+
junctions of the feedback switch and its dummy catch it. The dummy's gate is at ``vdd`` in the hold, so it sees 119 %
of the supply. Within the input range the same dip stays above about -0.05 V (row sampler_stress).

The held value lies above the output range, so through that hold ``vout`` sits at 1.78 V. When p1e closes at the start
of the next sample phase, the feedback switch pulls the top plate up, but an NMOS switch with its gate at ``vdd``
passes only about 1.1 V, so the top plate keeps creeping up for several nanoseconds. While p2 still holds the bottom
plate the kick decays, but in the 0.8 ns between p2 opening and p1 closing the bottom plate floats and follows the top
plate up to 1.90 V. The flip switch's main device, off with its gate at ``vss``, then sees 105 %.

Each attempt below ran the overrange bench in fast mode (``signoff sim signoff/fujara_hold.toml overrange --at slow=0``)
with the extracted ``fh_core``. Attempts 2 to 4 ran on copies of revision d1a662c with the patch beside this file
applied. The ``vref`` 0.6 V row is revision d1a662c itself, and the 0.65 V row a copy of revision edd7726 with ``vref``
at 0.65 V and the feedback switch still at 16 um.

==================================  ========================  ===================================
Attempt                             overrange_stress, %       overrange_sampler_stress, %
==================================  ========================  ===================================
Revision 38ce7fe, ``vref`` 0.55 V   105.3, 105.8, 104.1       119.4, 124.1, 125.0
1, ``vref`` 0.6 V (d1a662c)         104.1, 106.0, 108.3       113.8, 118.7, 121.3
1, ``vref`` 0.65 V                  103.9, 104.5, 107.4       109.3, 114.8, 118.4
2, twice the switch width           --, 105.2, 104.3          --, 118.3, 121.3
3, slow p1e rise                    --, 111.1, 107.9          --, 118.6, 121.3
4, slower boost gate                --, 106.8, 109.5          --, 116.7, 121.0
==================================  ========================  ===================================

Each cell gives ss_cold, tt and ff_hot in that order, with -- where the attempt was not run. The first row is the
worse mode at each corner from the sign-off run of revision 38ce7fe, the others are fast mode.

Attempt 1 raises ``vref``, which the top plate rests on before the flip. It is the change adopted for the gain at fs
and 85 C (doc/attempts/gain_headroom.rst), with the feedback switch widened to keep its resistance. With ``vref`` at
0.6 V the top-plate devices read 4 to 6 % lower, but the bootstrapped switches read 4 % higher at ff_hot. ``vref`` at
0.65 V reads lower still but costs the recovery at ss_cold, 15 to 21 mV against 8 mV, and was not adopted.

Attempt 2 doubles the main device of both bootstrapped switches, so the flip switch holds the bottom plate harder
while p2 is closed. It gains 4 % at ff_hot and nothing at tt, because the peak falls in the float gap after p2 opens,
and it doubles the junction capacitance on the bottom plate. Not adopted.

Attempt 3 slows the closing edge of p1e, so the top plate rises more slowly. The rise then falls later, into the float
gap, and the figure is worse. Not adopted.

Attempt 4 lengthens the boost device of both bootstrapped switches (the sampler_stress row's attempt 1), so the flip
switch closes more slowly and the amplifier can follow. The dip reads up to 2 % lower and the kick 1 % higher at tt
and ff_hot. Not adopted.

Result
------

Both rows stand in signoff/pending with the figures of revision d1a662c. The dip needs the top plate held while the
bottom plate flips from outside the output range, and the kick needs a feedback switch that passes the whole output
range or a bottom plate that never floats. Neither fits the present sampling network and clock order, whose float gap
between p2 and p1 is what keeps them from closing together. The first in-range sample after each rail sample is right
to within 1.2 mV at every corner (row overrange_recovery).
