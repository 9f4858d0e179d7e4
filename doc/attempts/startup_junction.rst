Attempts on the startup_junction row
====================================

The startup_junction row holds the largest forward bias of any well or diffusion junction in both bootstrapped
switches and in the feedback switch and its dummy to 0.4 V, over a 10 ns and a 1 us supply ramp and the twelve samples
after it. Every figure below is from the extracted core with the schematics of the other blocks. The attempts were run
by hand from the run folders of the start-up and settle benches (``signoff sim signoff/fujara_hold.toml startup`` and
``settle``), with the fast mode, the switch's well diode at its earlier 24 um2 and the patch applied.

Before the rework
-----------------

The n-well of XMcharge and XMboost sat on the top plate (revision 399a7e3).

========  ======  ==========  =============================================================
Corner    Ramp    Junction    Set by
========  ======  ==========  =============================================================
tt        10 ns   1.014 V     flip switch's XMcharge source at ``vdd``, 7.9 ns into the ramp
tt        1 us    0.692 V     input switch's XMcharge, 462 ns into the ramp
ss_cold   10 ns   1.147 V
ss_cold   1 us    0.957 V
========  ======  ==========  =============================================================

The adopted well
----------------

Revision 0db7af2 puts the well on a node of its own with a cross-coupled pair (XMwellvdd, XMwelltop), XMwellon gated
by the control node and XMwelloff gated by the boosted gate. Its figures from ``make startup`` are in
signoff/pending. The settle bench at tt reads 25.54 ns, 0.509 mV, 0.530 mA, 100.86 % and 102.01 % in fast mode
against 25.42 ns, 0.485 mV, 0.530 mA, 100.87 % and 102.05 % before, and 73.45 ns, 0.595 mV, 0.1416 mA, 100.86 % and
102.38 % in slow mode against 73.39 ns, 0.580 mV, 0.1416 mA, 100.87 % and 102.38 % (settle_ns, error_mv, idd_ma,
stress_pct, sampler_stress_pct). Its ``bootstrap_power_up_v`` falls from 0.909 to 0.604 V. From the first ``clk``
edge on, the largest junction bias in that run is 0.21 V, where it was 0.57 V.

What is left is the p-well of both switches while the clock lines float during the ramp
(doc/failures/bootstrap-pwell-floating-clocks.rst), and the well of the input switch when it comes up on with an empty
boost capacitor, which holds the top plate a threshold below ``vdd`` (doc/failures/bootstrap-well-power-up.rst).

Attempt 1, the cross-coupled pair alone (not adopted)
-----------------------------------------------------

The record is startup-junction-attempt-1.patch beside this file. With XMwellvdd and XMwelltop only, the well moves
only when the top plate and ``vdd`` are a threshold apart.

========  ======  ==========  ==================================================================
Corner    Ramp    Junction    Set by
========  ======  ==========  ==================================================================
tt        10 ns   0.787 V     flip switch's XMcharge, 7.85 ns into the ramp
tt        10 ns   0.537 V     input switch's XMboost source, at its first turn-on after the ramp
========  ======  ==========  ==================================================================

It was not adopted because at every turn-on the top plate rises by up to 1.1 V while the well waits for XMwelltop to
conduct, so the top plate's p+ diffusions are forward-biased by up to a threshold in normal operation.

Attempt 2, XMwelloff at 1 um (not adopted)
------------------------------------------

The record is startup-junction-attempt-2.patch beside this file. The adopted circuit with XMwelloff at 1 um.

==========================  ==========  =========================================================
Bench                       Figure      Value
==========================  ==========  =========================================================
settle, tt                  stress      110.4 %, flip switch's XMcharge at turn-off, 1051.6 ns
startup, tt, 10 ns          junction    0.715 V
startup, tt, 1 us           junction    0.521 V
==========================  ==========  =========================================================

It was not adopted because at turn-off the gate reaches 0 V in 0.2 ns while the well, left behind when XMwellon opens,
is still 1.9 V up, so XMcharge and XMboost see more than the supply from body to gate.

Attempt 3, XMwellon gated by the bottom plate (not adopted)
-----------------------------------------------------------

The record is startup-junction-attempt-3.patch beside this file. XMwellon takes its gate from the bottom plate, so that
it stays on while the top plate falls at turn-off, with XMwellvdd and XMwelloff at 2 um. The settle bench at tt reads
107.0 % on XMwellon itself at turn-off, where the bottom plate falls before the top plate, so it was not adopted.

Attempt 4, a MIM capacitor from the top plate to the well (not adopted)
-----------------------------------------------------------------------

The record is startup-junction-attempt-4.patch beside this file. In place of XMwellon, a 2 um by 2 um MIM capacitor
carries the top plate's edges into the well, with XMwelloff at 1 um. The settle bench at tt reads 107.6 % on XMcharge,
XMboost and XMwelloff, because the well stays up to 0.14 V above ``vdd`` after each recharge while the gate is at
0 V, and 0.43 V on XMboost's source at turn-on. The start-up bench reads 0.523 V at tt with a 1 us ramp. It was not
adopted.

Attempt 5, clamps from the p-well to the switch's ends (not adopted)
--------------------------------------------------------------------

The record is startup-junction-attempt-5.patch beside this file. Two diode-connected NMOS in each switch's p-well, one
to ``in`` and one to ``out``, conduct when the bottom plate rises above either end.

========  ======  ==================  ===============
Corner    Ramp    Without the clamps  With the clamps
========  ======  ==================  ===============
tt        1 us    0.501 V             0.439 V
tt        10 ns   0.693 V             0.623 V
========  ======  ==================  ===============

The clamps need nearly as much forward voltage as the junctions they guard, so the row is still missed, and they add
two devices to each switch's signal path. It was not adopted.

Attempt 6, a wider XMwellvdd and XMwellon (not adopted)
-------------------------------------------------------

The record is startup-junction-attempt-6.patch beside this file. XMwellvdd at 4 um and XMwellon at 2 um charge the
top plate through the well faster when the input switch comes up on with an empty boost capacitor.

========================  =====================  ==================
Bench                     Adopted sizes          Attempt 6
========================  =====================  ==================
startup, ss_cold, 10 ns   0.796 V                0.791 V
same, from 12 ns on       0.441 V                0.423 V
settle, tt                25.49 ns, 0.493 mV     25.51 ns, 0.489 mV
========================  =====================  ==================

It gains 5 to 18 mV on junctions that stay above the limit, so it was not adopted.
