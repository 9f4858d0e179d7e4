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

Attempt 7, p1b and p2b held up from vdd during the ramp (not adopted)
---------------------------------------------------------------------

The record is startup-junction-attempt-7.patch beside this file. A MIM capacitor of about 35 fF (4.2 um by 4.2 um)
from ``vdd`` onto each of p1b and p2b in the clock generator holds both lines at about 0.8 of ``vdd`` until the latch
resolves, where they sat at about a quarter of ``vdd``. XMreset then holds each switch's bottom plate while the boost
capacitor charges.

Hand reruns of the start-up deck show that the p-well starts to rise before any device conducts. From the first
millivolts of the ramp the bottom plate sits at 0.65 of ``vdd`` at both ramp rates, because the p-well's junction to
the deep n-well on ``vdd`` couples it up against the smaller n+ junctions on ``in`` and ``out``. With that junction left
out of the rerun the p-well stays at 0.16 to 0.27 of ``vdd``. XMreset can catch the p-well only once ``onb`` is a
threshold up, so even with ``onb`` and ``clock_high`` on ``vdd`` and ``on`` on ``vss`` in both switches the p-well
reaches 0.415 V on a 10 ns ramp at tt and 0.304 V on a 1 us ramp. With ``onb`` on ``clock_high`` instead, the 10 ns
ramp still reads 0.769 V, because ``clock_high`` is only at 0.54 V when the ramp ends.

The figures below are from ``signoff sim signoff/fujara_hold.toml startup --corner <corner> --at slow=0`` on
revision 11c8c9e, with and without the patch (extracted core, schematics of the other blocks). The p-well column
takes only XMswitch, XMfollow and XMlift, from hand reruns of the same decks over the ramp and the next 50 ns with
every junction saved.

========  ======  ===========  ==========  ============  ==================================================
Corner    Ramp    11c8c9e      Attempt 7   Its p-well    Attempt 7 set by
========  ======  ===========  ==========  ============  ==================================================
tt        10 ns   0.771 V      0.748 V     0.748 V       input switch's p-well, 9.3 ns into the ramp
tt        1 us    0.511 V      0.410 V     0.393 V       input switch's XMcharge, at the end of the ramp
ss_cold   10 ns   0.839 V      0.762 V     0.583 V       flip switch's XMcharge, 6.5 ns into the ramp
ss_cold   1 us    0.619 V      0.584 V     0.461 V       flip switch's XMcharge, 499 ns into the ramp
ff_hot    10 ns   0.668 V      0.653 V     0.653 V       input switch's p-well, 7.2 ns into the ramp
ff_hot    1 us    0.376 V      0.327 V     0.327 V       input switch's p-well
fs_hot    10 ns   0.676 V      0.668 V     0.668 V       input switch's p-well, 8.9 ns into the ramp
fs_hot    1 us    0.419 V      0.392 V     0.392 V       input switch's p-well
========  ======  ===========  ==========  ============  ==================================================

The row is still missed at tt and ss_cold on both ramps, for three reasons.

* The n-well of XMcharge, XMwellvdd and XMwelloff lags ``vdd`` while ``vdd`` is below about two thresholds, by 0.62 V
  at tt and 0.76 V at ss_cold on a 10 ns ramp and 0.58 V at ss_cold on a 1 us ramp. The clock lines do not reach it.
* On a 1 us ramp at tt the latch resolves into the sample phase, so the input switch is on with XMcharge
  diode-connected for the rest of the ramp, and its top plate and well stay 0.41 V below ``vdd`` (the case in
  "Bootstrap well forward bias at power-up").
* On a 10 ns ramp at tt the latch pulls p1b down about 8.5 ns into the ramp, while ``clock_high`` is at 0.47 V and
  p1 cannot rise yet (it stays below 0.25 V until 11 ns). The input switch's bottom plate floats again and reaches
  0.748 V above ``in``.

The capacitor cannot be made larger. Each rising edge of p1b draws its charge from ``clock_high``. With 100 fF on each
line the rail falls from 1.52 to 1.39 V at ss_cold at the turn-off after a 1.3 V sample. ``drive``, which XMrelease
takes only to ``clock_high``, then leaves XMdischarge too weak to pull the gate down, and the input switch stays on
through the hold. The start-up bench at ss_cold holds a 1.3 V input as 0.91 V (``startup_worst_after_mv`` of 389.9 mV
against 0.467 mV), and 50 fF fails in the same way (389.8 mV). The same 100 fF to ``vss`` fails too, so the load and
not the supply reference sets the limit.

At 35 fF the patch keeps the other rows. The clock rows move by 0.01 ns at most at tt, ss_cold, ff_hot and fs_hot
(``signoff sim signoff/fujara_hold.toml clock -j 4``), with the largest clock_delay at 1.733 ns against 1.727 ns and
the smallest clock_gap_min at 0.436 ns against 0.435 ns. The settle bench reads as follows
(``signoff sim signoff/fujara_hold.toml settle --corner <corner> --at slow=0``, extracted core).

=====================  ============  =============  ============  =============
Figure                 tt, 11c8c9e   tt, attempt 7  ss_cold,      ss_cold,
                                                    11c8c9e       attempt 7
=====================  ============  =============  ============  =============
settle_ns              25.07 ns      25.05 ns       23.75 ns      23.37 ns
error_mv               0.180 mV      0.180 mV       0.493 mV      0.494 mV
idd_ma                 0.5355 mA     0.5362 mA      0.5063 mA     0.5072 mA
stress_pct             98.44 %       98.19 %        98.79 %       98.36 %
sampler_stress_pct     97.94 %       97.93 %        100.03 %      99.60 %
bootstrap_power_up_v   0.640 V       0.503 V        0.766 V       0.672 V
=====================  ============  =============  ============  =============

It was not adopted, because the row stays missed. What it leaves for a cure is the n-well of the charging PMOS below
two thresholds of ``vdd``, which no clock line can reach, and the input switch coming up on before the ramp ends.
