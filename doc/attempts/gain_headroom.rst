Attempts on the gain at fs and 85 C
===================================

The gain budget asks for at least 72 dB with ``vout`` at 1.3 V at 1.62 V and 85 C on ss, ff and fs, and the locked
gain row for 66 dB at every crossing. Each attempt below was run with the gain bench on the schematic of ``fh_core``
(``signoff sim build/crossings/crossings_all.toml gain``, or the same deck with the operating point printed), and the
loop and settle benches at tt in fast mode on the whole circuit.

Where the gain goes
-------------------

The review read the loss as the output stage leaving saturation. The operating points show that this is only part of
it. At fs, 1.62 V and 85 C the first stage gives a gain of 14 against 39 at tt, because the drain-source voltage of
XM2 is only 0.36 V against a saturation voltage of 0.28 V. That voltage is ``vref`` plus the pair's source-gate
voltage less the gate-source voltage of XM7, and at fs the lvt PMOS threshold is at its lowest while the NMOS one is
at its highest. The sum of the tail's and XM2's drain-source voltages is ``vdd`` less Vgs7, 0.9 to 0.95 V at both
ends, but the pair's source-gate voltage moves by 0.38 V between ss at -40 C and fs at 85 C, so the tail source runs
out at one end as XM2 does at the other. Sizing moves the split only by tens of millivolts.

The table gives the gain in dB in fast mode at 1.62 V and 85 C, and the cost as settle_ns and pm_hold at tt. The
figures of attempts 1 and 2 come from the deck with the operating point printed, which reads up to 0.7 dB below the
bench for the same circuit. Attempts 1 to 3 ran on the schematic of ``fh_core``, attempt 4 on its extracted layout
(the cost column of attempt 4 is the whole circuit with the extracted core, with the feedback switch at 24 um for
0.6 V and at 16 um for 0.65 V).

==============================  ==========  ==========  ==========  ===================
Sizing                          fs, 1.3 V   fs, 0.5 V   ff, 1.3 V   Cost at tt
==============================  ==========  ==========  ==========  ===================
First cut                       60.3        60.7        66.5        26.8 ns, 69.9 deg
Attempt 1                       60.8        60.6        66.6        33.0 ns, 69.4 deg
Attempt 2, XM7 250/0.6          63.6        63.6        68.9        32.8 ns, 67.0 deg
Attempt 2, XM7 300/0.8          64.7        65.7        69.7        33.9 ns, 64.0 deg
Attempt 3, adopted              64.5        66.4        69.2        29.8 ns, 67.4 deg
Attempt 3, L = 3, Cc 0.58 pF    66.2        68.1                    28.7 ns, 61.6 deg
Attempt 4, ``vref`` 0.6 V       67.2        69.2        70.2        34.0 ns, 67.6 deg
Attempt 4, ``vref`` 0.65 V      68.9        71.0        70.9        32.9 ns, 67.5 deg
==============================  ==========  ==========  ==========  ===================

Attempt 1, half the PMOS unit density
-------------------------------------

XMP0, XM5 and XM6 with twice the units at 5 uA each (8, 12 and 70 units), so XM6 keeps 0.13 V of saturation voltage
within the 0.32 V it has at 1.3 V out. The output stage gains 1.1 to 1.5 dB at 1.3 V, fs still reads 60.8 dB, and the
settle time at tt grows from 26.8 to 33.0 ns, because the doubled gate-drain capacitance of XM6 couples the output
step into the bias line. Not adopted.

Attempt 2, a second stage at lower density
------------------------------------------

XM7 at W = 250 um (L = 0.6 um) or 300 um (L = 0.8 um) with attempt 1, which lowers Vgs7 by 20 to 40 mV and adds
output resistance. fs reads 63.6 to 64.7 dB at 1.3 V. The margin at tt falls to 67.0 and 64.0 deg, and the settle
time is 32.8 and 33.9 ns. Not adopted as it stood.

Attempt 3, a longer input pair
------------------------------

The pair at L = 2 to 3 um raises its source-gate voltage and the tail with it, and the mirror load at L = 1 to 2 um
lowers its conductance. With L = 2 um, XM7 at 250 um and the mirror at L = 1 um (the adopted sizing), fs reads 64.5 dB
at 1.3 V and 66.4 dB at 0.5 V, with 67.4 deg and 29.8 ns at tt. With L = 3 um and Cc cut to 0.51 to 0.58 pF to keep
the bandwidth, fs reaches 66.2 dB at 1.3 V, but the margin at tt is 58.4 to 61.6 deg. A mirror at L = 2 um adds
0.5 dB and costs the margin 53 to 57 deg at ff_hot.

Attempt 4, a higher input level
-------------------------------

The sum of the tail's and XM2's drain-source voltages is fixed, so the only free choice is where ``vref`` splits it.
With the extracted core, ``signoff sim build/crossings/crossings_all.toml gain`` ran at fs, ff and ss at 1.62 V and
85 C and at ss, 1.62 V, -40 C on copies of revision edd7726 with ``vref`` at 0.55, 0.6 and 0.65 V. At 0.6 V the gain
at fs and 1.3 V rises from 64.5 to 67.2 dB, and the tail at ss, 1.62 V and -40 C keeps 0.124 V against a saturation
voltage of 0.141 V, so it carries 53 uA instead of 57 uA. At 0.55 V it had 0.167 V, already under the plan's 0.2 V
line. At 0.65 V the gain reaches 68.9 dB, but the tail falls to 0.089 V and 46 uA, and after the overrange bench's
sample at ``vdd`` the amplifier no longer recovers within the sample phase at ss_cold (recovery 15 to 21 mV against
8 mV), and the SFDR at ss_cold falls from 79 to 72 dB. ``vref`` at 0.6 V, the specification's input level, is
adopted (revision d1a662c). The feedback switch is widened with it to keep 140 Ohm at ss_cold.

Result
------

With ``vref`` at 0.6 V the gain row (66 dB) is met at every crossing, 67.2 dB at its lowest, at fs, 1.62 V and 85 C
with ``vout`` at 1.3 V. The 72 dB budget of gain_headroom is met at ss (72.1 dB) and missed at ff (70.2 dB) and fs
(67.2 dB). Raising ``vref`` further costs the tail at ss_cold more than it gives at fs, and the rest of the loss is in
the output stage at 1.3 V, where XM6 has 0.32 V. Meeting the budget at every corner needs a first stage whose drain
does not track the NMOS threshold, such as a cascoded or folded first stage, which changes the architecture. The row
stands in signoff/pending with these figures.

After the resize for speed and noise
------------------------------------

The resize of ``fh_core`` for fast settling at the hot, low-supply end and for noise (pair L = 2 um, mirror load
L = 0.6 um with source resistors, XM6 350/1, XM7 250/0.6, Cc 0.84 pF) was not aimed at this row. In the CI run of
revision 1e65a7e, with the extracted core and ``vout`` at 1.3 V, gain_headroom reads 67.9 dB at fs, 1.62 V, 85 C,
68.0 dB there with the passives high and 71.2 dB at ff in fast mode; ss and the slow mode meet it (73.2 dB and up).
An operating point of the extracted core at fs, 1.62 V, 85 C with ``vout`` at 1.3 V in fast mode (the gain bench's
deck with ``op`` and the device figures printed, run outside sign-off) gives XM2 0.48 V between drain and source
against 0.32 V of saturation voltage, and XM6 0.32 V against 0.18 V: the same two limits as before. The row stays in
signoff/pending.
