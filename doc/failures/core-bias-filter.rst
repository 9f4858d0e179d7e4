Bias noise filter and fast settling
===================================

A PMOS gate capacitor of about 5 pF from ``vbp`` to ``vdd`` cut the bias noise power to a fifth, but fast settling at
fs_hot on the schematic grew from 37.7 to 39.0 ns. With about 2 pF beside a degenerated mirror load it grew from 37.5 to
40.0 ns. Every output step couples into ``vbp`` through the gate-drain capacitance of XM6, which is 35 units wide.
Without the capacitor the bump is about 3 mV and XMP0 removes it in about 5 ns. With the capacitor it is smaller but
decays with C/gm of XMP0, 17 ns or more, and the output follows it, so the step up leaves the 0.8 mV band later. A
series element between XMP0 and the gates would stretch the bump further.

The filter now sits on the reference side. A 4.2 pF NMOS gate capacitor (XMC) on ``iref`` puts a pole near 5 MHz on
the diode's noise before the 4x mirror and leaves ``vbp`` as fast as before. The noise of XMN1, XMN2 and XMP0 still
reaches XM6 unfiltered, about 9 % of the sampled noise power.

Two other forms were tried and dropped:

- An RC filter in the NMOS gate line, with a long NMOS in triode (gate on ``vdd``) as the resistor, gave the same noise.
  At ss_cold that device barely conducts while ``vdd`` ramps, so the first three samples after power-up were wrong
  (the first two held 0.36 V) and the start-up bench counted 4 samples instead of 1.
- Poly resistors of 10 kOhm under XMN0, XMN1 and XMN2 lowered the noise by a further 11 uV. They also removed the
  excess current that channel-length modulation gave XMN1 and XMN2, so the bias at fs_hot fell by 2 % (XMP0 from
  41.2 to 40.3 uA) and fast settling there grew from 37.7 to 39.5 ns. That figure sits on an edge where the overshoot
  of the step up meets the band.

Once XMP0 carried twice its first current (doc/failures/core-bias-recovery.rst), with Cc at 0.80 pF, a 1 pF PMOS gate
capacitor from ``vbp`` to ``vdd`` (XMF) cost nothing measurable: 29.2 ns at fs_hot against 29.4 ns without it, and
22.9 against 22.8 ns at fs, 1.62 V, 85 C. It stays, so that wiring which couples a moving net into ``vbp`` in the
drawn core divides down against it and the gates' own capacitance.
