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

Attempts 5 to 7
---------------

Attempts 5 to 7 ran the overrange bench in fast mode at the four locked corners with the extracted ``fh_core``, each on
a copy of revision 1480f92 with its patch beside this file applied and the probes typed out again (``make benches``).
The plate figures come from a rerun of each run's deck with the plates written out. The first row is revision 1480f92
itself, whose stress figures equal those of the CI run of revision 1e65a7e.

==============================  ======================  ======================  ====================  ==========================  ==========================
Attempt                         overrange_stress, %     overrange_sampler       recovery_mv           Top plate, lowest, V        Bottom plate, highest, V
                                                        _stress, %
==============================  ======================  ======================  ====================  ==========================  ==========================
Revision 1480f92                105.9, 103.9, 109.0,    117.8, 112.3, 120.8,    0.45, 0.12, 0.41,     -0.321, -0.199, -0.411,     1.906, 1.682, 2.158, 1.696
                                104.6                   111.7                   0.18                  -0.189
5, transmission gate            109.1, 109.1, 112.0,    117.6, 112.2, 120.6,    2.11, 1.35, 2.38,     -0.318, -0.197, -0.407,     1.965, 1.767, 2.218, 1.776
                                109.6                   111.5                   1.94                  -0.187
6, capacitor for the dummy      105.9, 104.1, 108.9,    102.6, 101.6, 102.4,    0.12, 5.14, 8.30,     -0.335, -0.209, -0.431,     1.907, 1.680, 2.157, 1.694
                                104.8                   102.2                   3.98                  -0.199
7, clamp on ``vout``            101.7, 103.9, 101.1,    117.6, 112.0, 120.5,    0.50, 0.44, 0.15,     -0.317, -0.195, -0.407,     1.805, 1.649, 1.985, 1.629
                                104.7                   111.5                   0.62                  -0.186
==============================  ======================  ======================  ====================  ==========================  ==========================

Each cell gives tt, ss_cold, ff_hot and fs_hot in that order. The lowest bottom plate is -0.19 to -0.22 V in every run,
after the sample at ``vss``, when p1e closes on an output near ``vss`` and the same kick runs downwards.

Attempt 5 adds a 12 um PMOS on p1eb beside XMfb, so the feedback path passes the whole output range and the top plate no
longer creeps. The creep is gone, but the top plate now jumps to the output within a fraction of a nanosecond, and the
current that discharges Cs through the flip switch lifts the bottom plate higher than before while p2 is still closed
(1.965 V at tt, 2.218 V at ff_hot). The PMOS sees the same ``vdd`` to top-plate voltage as the dummy, and the recovery
grows to 2.4 mV. Not adopted.

Attempt 6 replaces the dummy by a 2 by 2 um MIM capacitor from p1eb to the top plate, so no gate oxide lies between
p1eb and the dipping plate. overrange_sampler_stress falls to 101.6 to 102.6 %, now set by XMfb with ``vout`` above
``vdd`` after the ADC opens (failure note Output above vdd after a sample at vdd). A fixed capacitor takes back a charge in
proportion to ``vdd`` while the switch's channel charge follows its overdrive, so the cancellation holds only at tt.
The settle bench reads ``error_mv`` 0.16 mV at tt, 5.19 mV at ss_cold and 8.37 mV at ff_hot, which misses the function
row, and the recovery reads 8.30 mV at ff_hot. Not adopted.

Attempt 7 limits the held output with a 40 um PMOS from ``vout`` to ``vss``, its gate on ``vref`` and its n-well on
``vout``. After the sample at ``vdd`` the output holds 1.43 V at tt instead of 1.79 V, the kick stays below ``vdd`` at
tt and ff_hot, and overrange_stress falls to 101.7 and 101.1 %, where the clock lines' overshoot sets it. At ss_cold
and fs_hot the knee is higher and the supply lower, so the kick still reaches 1.649 V at ss_cold. The knee is ``vref``
plus the PMOS threshold, and at ff_hot it lies below 1.3 V. The settle bench there reads ``error_mv`` 78.3 mV and
``settle_ns`` 69.2 ns, because the clamp takes the in-range output. Not adopted.

Why the rows are out of reach
-----------------------------

The top plate floats in the hold by design, so when p2 flips the bottom plate from the sample onto ``vout``, still at
``vref``, the plate falls to about ``vref - 0.8 (vin - vref)`` before the amplifier can slew. It stays at or above
``vss`` only for a sample below ``vref + vref/0.8``, about 1.35 V, which is 50 mV above the input range. A clamp on the
bottom plate would have to carry less than 90 nA at 1.3 V (0.1 mV across the 1 kOhm source and the switch) and more
than 0.5 mA about 0.1 V higher. That is four decades in 0.1 V against 60 to 90 mV a decade for any junction or
subthreshold device, before its knee moves with threshold and temperature. An output nearer mid-range in the sample
phase would take the amplifier out of unity gain there, and with it the offset cancellation that the offset and
function rows rest on. Attempt 6 shows that the dummy's stress can be removed, but not its tracking of the switch's
channel charge.

At the start of the sample phase Cs holds the held output less ``vref``, and p1e closes a loop through the feedback
switch, Cs and the flip switch that discharges it. The current through the flip switch lifts the bottom plate above
``vout``, and a faster feedback path lifts it further (attempt 5), while a slower one moves the rise into the float
gap (attempt 3). Within the range ``vout`` is at most 1.3 V and the lift stays below ``vdd``. After a sample at ``vdd``
the output sits 20 mV below ``vdd``, so any lift reads above the supply. The held output must then be limited below
about ``vdd`` less 0.15 V, which is 1.47 V at 1.62 V, without moving 1.3 V by 0.1 mV. A knee set by a threshold moves by
more than that 0.17 V window over the corners (attempt 7). The same limit would keep ``vout`` below ``vdd`` when the ADC
opens.

A cure therefore needs a limit on the output or the input whose level is derived from ``vref`` by an amplifier rather
than by a threshold, or a sampling network whose top plate does not float through the flip. Both are changes to the
architecture.

Result
------

Both rows stand in signoff/pending as out of reach in the present sampling network, after seven recorded attempts. The
best figures that keep every other row are those of revision 1480f92: overrange_stress 103.9 % at ss_cold, 105.9 % at
tt, 109.0 % at ff_hot and 104.6 % at fs_hot, and overrange_sampler_stress 112.3, 117.8, 120.8 and 111.7 % (fast mode,
extracted core). The slow mode reads 104.5 to 107.3 % and 110.5 to 120.3 % in the CI run of revision 1e65a7e. The
first in-range sample after each rail sample is right to within 0.45 mV in fast mode at revision 1480f92 (row
overrange_recovery).
