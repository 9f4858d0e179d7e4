Mirror load degeneration against headroom, gain and margin
==========================================================

Source resistors under XM3 and XM4 lower the load's noise current roughly as 1/R, but each kOhm lifts the mirror node
by 30 mV at rest and by 60 mV while the step up steers the whole tail current into XM1. At fs_hot XM1 had only 0.12 V
above its saturation voltage at rest. With 3.5 kOhm under a 30/0.3 load the mirror node rose from 0.79 to 0.92 V
during the step, XM1 left saturation, the step slewed more slowly and fast settling on the schematic grew from 37.7 to
39.3 ns. At the minimum length (20/0.15 with 3.5 and 4.5 kOhm) it grew to 44 and 56 ns, and the noise bench stopped
because its integral had not converged by 1e15 Hz.

The other two limits are the first-stage gain and the mirror pole:

- A short load lowers Vgs3 and the node capacitance but raises the first stage's output conductance. 50/0.3 with
  1.06 kOhm settled in 37.6 ns at fs_hot but cut the gain at fs, 1.62 V, 85 C with ``vout`` at 1.3 V from 67.2 to
  64.3 dB, below the 66 dB row.
- A wide, longer load (40/0.6 with 1.0 kOhm) held gain and settling and read 396 uV, but its mirror pole, near 260 MHz
  against 430 MHz, took 1.2 to 1.5 deg from every loop margin, leaving 63.1 deg in the sample loop at ff_hot.

The load is now 30/0.6 with 0.85 kOhm. With the old pair, tail and Cc it read 405 uV at tt in fast mode, 37.7 ns at
fs_hot and at least 64.1 deg. With 3.5 kOhm and a 5 pF capacitor on ``vbp`` the same load reads 318 uV and gains 1.1
to 3.4 dB, but fast settling at fs_hot grows to 38.9 ns, the sample loop keeps 63.0 to 63.9 deg at ff_hot, tt and ff,
1.98 V, -40 C, and XM1 keeps 0.04 V at fs, 1.62 V, 85 C. More than that needs headroom that the input pair sets, or a
smaller gm3/gm1 from its side.