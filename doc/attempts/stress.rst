Attempts on the stress row
==========================

The stress row holds every device of both bootstrapped switches to the supply. Each attempt below was run on the whole
circuit with the settle bench (``signoff sim signoff/fujara_hold.toml settle``), from the schematic.

Attempt 1, the first cut
------------------------

The committed fh_bootstrap and fh_clkgen. Seven devices of the switch have a gate on a clock line and another terminal
on the opposite rail, so they sit at exactly 100 % in the off state, and any edge overshoot reads above the limit.

========  ====  =================  ==========================================================
Corner    Mode  stress_pct         Set by
========  ====  =================  ==========================================================
tt        fast  105.8              XMreset of the input switch, p1b past ``vdd`` at turn-off
ss_cold   fast  104.3              XMreset of the input switch, first turn-off
ff_hot    fast  103.0
tt        slow  103.2
ss_cold   slow  104.3
ff_hot    slow  103.8
========  ====  =================  ==========================================================

At ss_cold the device that discharges the gate into the bottom plate also reads 100.7 % at the turn-off after a 1.3 V
sample, because the gate lags the falling bottom plate.

Attempt 2, reduced clock high level (not adopted)
-------------------------------------------------

The record is stress-attempt-2.patch beside this file. The output stages of p1, p1b, p2 and p2b take their high level
from a rail 0.1 to 0.2 V below ``vdd``, made by three always-on devices and held by a 1 pF MIM capacitor. Inside the
switch, the release device's source moves from ``vdd`` to ``onb`` with its n-well on the control node, the top plate
charges from the control node, and the boost capacitor grows from 10.5 to 14 um square to keep the boost ratio.

========  ====  ==========  ========  ======  ==========
Corner    Mode  stress_pct  settle_ns error_mv idd_ma
========  ====  ==========  ========  ======  ==========
tt        fast  97.5        26.8      0.19    0.480
ss_cold   fast  100.4       26.9      0.48    0.454
ff_hot    fast  95.7        28.5      0.40    0.502
tt        slow  97.0        75.2      0.10    0.139
ss_cold   slow  99.8        75.2      0.45    0.127
ff_hot    slow  92.3        75.7      1.05    0.151
========  ====  ==========  ========  ======  ==========

It still misses at ss_cold, where the flip switch's gate stays 1.627 V above its falling bottom plate at turn-off. It
was not adopted because the release device's p+ source forward-biases its n-well by up to 0.8 V at every turn-off edge,
which injects into the substrate, and because it adds 8 to 24 uA and a 1 pF capacitor. The p1e lead over p1 fell to
0.307 ns at ff_hot against the 0.3 ns floor.

This attempt also found that during power-up, between 99 and 150 ns, the amplifier's start pulls ``vin`` to -44 mV through
Cs while p1 is high, which alone puts three devices of the input switch at 102.4 % at tt, however clean the clock edges
are.

Attempt 3, reduced clock high level and a raised floor (not adopted)
--------------------------------------------------------------------

The record is stress-attempt-3.patch beside this file. It keeps attempt 2's reduced clock high level, puts the release
device's n-well on a node held at the higher of ``on`` and ``onb`` by two small PMOS, so that the well never falls, and
lets the bottom-plate reset discharge into a node one diode above ``vss`` instead of into ``vss``. The bottom plate and
the gate then rest 0.1 to 0.7 V above ``vss`` in the off state.

========  ====  ==========  ========  ======  ==========
Corner    Mode  stress_pct  settle_ns error_mv idd_ma
========  ====  ==========  ========  ======  ==========
tt        fast  93.3        29.6      2.52    0.480
ss_cold   fast  95.4        31.8      0.54    0.453
ff_hot    fast  91.5        28.8      0.94    0.502
tt        slow  93.2        113.6     1.98    0.139
ss_cold   slow  95.4        78.5      0.50    0.127
ff_hot    slow  91.5        76.0      1.02    0.151
========  ====  ==========  ========  ======  ==========

It meets the stress row at every corner, but it was not adopted. At power-up the ``vdd`` ramp lifts the flip switch's
bottom plate through its p-well junction, the raised floor holds it one threshold up, and the p-well forward-biases into
the switch's drain by 0.53 to 0.69 V. The held error at tt grew from 0.28 to 2.5 mV and slow settling at tt from 75 to
114 ns, neither traced yet, and the p1e lead over p1 is 0.308 ns at ff_hot against the 0.3 ns floor. The same run found
that the first cut's top-plate n-well is forward-biased by 0.45 to 0.70 V from its charging device's ``vdd`` source
during the supply ramp.

The limit is reachable, so the row is not out of reach. The next step is to keep attempt 3's margins while the floor
relaxes to ``vss`` during power-up, and to trace its two regressions.

Where the stress came from
--------------------------

A rerun of the settle deck at tt in fast mode with every stress probe written out (revision 1480f92, extracted core)
shows that every reading above 100 % came from a clock edge that coupled a line or an inner node of the switch a few
millivolts past a rail, while another terminal of the same device sat at the opposite rail.

==================  ==========  ============================================================================
Device              stress, %   Event
==================  ==========  ============================================================================
XMrelease, flip     100.79      p2 dips to -14 mV as p2b falls at the start of the hold, gate against vdd
XMreset, input      100.68      p1b rises 12 mV past vdd at turn-off, gate against the body at vss
XMcharge            100.47      the gate node kicked 8 mV below vss by XCkick at turn-off, against vdd
XMdum (sampler)     102.05      p1eb lifted 37 mV past vdd by the top plate through the dummy's channel
XMfb (sampler)      100.81      p1e lifted 15 mV past vdd at the start of the sample phase, against the body
==================  ==========  ============================================================================

The top plate's own dip sets none of these at tt in fast mode. Its lowest point there is 0.038 V.

Attempt 4, the switch clocks on rails inside vdd and vss (not adopted)
----------------------------------------------------------------------

The record is stress-attempt-4.patch beside this file. The output stages of all six switch clocks take their levels
from ``clock_high`` and ``clock_low``, each 12 kOhm from its supply with a 2.4 pF MOS reservoir and a bleed between
them. XMrelease sits on ``clock_high`` with its n-well, and XMreset discharges the bottom plate into ``clock_low``. At tt
in fast mode the settle bench reads 96.6 % for stress and 96.6 % for sampler_stress, but settling grows from 25.4 to
27.8 ns up and from 14.5 to 18.7 ns down. The resets of both switches and the falling edges share ``clock_low``, which
they lift by up to 0.3 V, so the bottom plate is released 0.2 V above ``vss`` and the boost loses 0.14 V.

Attempt 5, as attempt 4 with a floor for each switch's reset (not adopted)
--------------------------------------------------------------------------

The record is stress-attempt-5.patch beside this file. Each switch resets into a floor of its own, which is quiet again
when the switch closes, and the boost is back to 1.53 V. Settling at tt then reads 32.7 ns up and 39.0 ns down, with a
held error of 0.72 mV. The rails step by up to 0.12 V at every edge and recover with 29 ns, and p1e and p1eb carry the
step to the top plate through the feedback switch and its dummy (about 20 fF) while the output settles
(failure note Clock rail steps on the top plate). The bleed of this attempt's floor, a PMOS with its gate at ``vss`` and its
source at ``vdd``, itself sat at exactly 100 %.

Attempt 6, adopted
------------------

Revision a797c6c, with the reservoirs moved onto MIM capacitors to ``vss`` in revision 3ec94bf:

- p1, p1b, p2 and p2b rise to ``clock_high``, 60 to 150 mV below ``vdd`` (12 kOhm from ``vdd`` with a 2.4 pF
  reservoir), and fall to ``vss``. XMrelease sits on ``clock_high`` with its n-well, so the dips of p1 and p2 below
  ``vss`` stay within the supply of that device.
- Each switch resets its bottom plate into a floor of its own (12 kOhm and 1 pF to ``vss``, with a 3 uA bleed from
  ``clock_high``, which also sets ``clock_high``), 20 to 170 mV above ``vss``. The floor has recovered by the time the
  switch closes, so the boost keeps 1.53 V of the 1.56 V it had.
- p1e and p1eb stay rail to rail, so no rail step reaches the top plate. The feedback switch and its dummy sit in a
  p-well on ``body_low`` (36 kOhm and 1 pF to ``vss``, 1.6 uA from ``vdd``), about 60 mV above ``vss``, so the
  overshoot of p1e and p1eb stays within the supply of those devices.

Settle bench, fast mode, extracted core, revision 11c8c9e, which carries the dummy at 11.5 um (``signoff sim
signoff/fujara_hold.toml settle --at slow=0 -j 4``):

========  ==========  =========================  ========  ======
Corner    stress_pct  settle_ns (up, down)       error_mv  idd_ma
========  ==========  =========================  ========  ======
tt        98.44       25.1, 14.8                 0.18      0.535
ss_cold   98.79       23.7, 20.0                 0.49      0.506
ff_hot    98.28       28.2, 18.0                 0.36      0.553
fs_hot    98.70       32.1, 22.9                 0.42      0.536
========  ==========  =========================  ========  ======

In slow mode it reads 98.29 to 98.86 % at the four corners, with 0.149 mA of supply at tt (``--at slow=1``, same
revision). The added bleeds cost about 6 uA.

With the 4 pF floors of revision 0d30aec (failure note Switch left on after a sample at vdd) the CI run of revision
46fd5d2 reads 98.27 % at tt, 99.16 % at ss_cold, 98.12 % at ff_hot and 98.53 % at fs_hot in fast mode, and 97.0 to
99.6 % at the 24 crossings. The quieter floors take about 0.4 % of the margin at ss_cold.

The switch's turn-off at ss_cold with its input at ``vdd`` depends on XMreset, because XMrelease takes ``drive`` only to
``clock_high``. With a 1 pF floor a sample at ``vdd`` left the input switch on through the next hold at ss_cold (failure
note Switch left on after a sample at vdd), and revision 0d30aec gives each floor 4 pF. Hand runs for attempt 7 on the
startup_junction row, on the 1 pF floors, put 50 fF and 100 fF of extra load on p1b and p2b, which draw their edges'
charge from ``clock_high``. With 100 fF the rail fell from 1.52 to 1.39 V at ss_cold at the turn-off after a 1.3 V
sample, XMdischarge could not pull the gate down, and the input switch stayed on through the hold (389.9 mV of held
error). 50 fF failed the same way and 35 fF did not. The margin against load added to these lines is therefore small,
and any change to the switch clocks must be run at ss_cold, with the overrange bench as well as the settle bench.
