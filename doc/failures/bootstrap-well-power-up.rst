Bootstrap well forward bias at power-up
=======================================

The n-well of each boost capacitor's charging PMOS (XMcharge) and of XMboost sat on the capacitor's top plate, which
lags ``vdd`` at power-up and while it recharges after each turn-off. The device's p+ source at ``vdd`` then
forward-biased its well, which can trigger latch-up. The settle bench read 0.91 V at tt on the flip switch's XMcharge,
61 ns into its 100 ns ramp, and the start-up bench read 1.01 V at tt and 1.15 V at ss_cold after a 10 ns ramp, with
0.69 and 0.96 V after a 1 us ramp. In normal operation the same junction reached 0.57 V at tt during recharge.

The well is now a node of its own, held at the higher of ``vdd`` and the top plate by four PMOS. A cross-coupled pair
takes it to whichever of the two is a threshold above the other. XMwellon, gated by the control node, joins it to the
top plate while the switch boosts, and XMwelloff, gated by the boosted gate, takes it back to ``vdd`` at turn-off. At
1 um XMwelloff left the well 1.9 V above the discharged gate for 0.2 ns and read 110 % on the stress probe, so it is
4 um wide. In normal operation the largest junction bias of the switch is now 0.21 V at tt in fast mode, on XMboost's
source as the top plate boosts (settle bench rerun from revision 0db7af2, extracted core).

The well does not follow ``vdd`` in every case. While ``vdd`` is below about two thresholds no device of the pair
conducts, and when the clock generator comes up in the sample phase the input switch is on with an empty boost
capacitor, so XMcharge is diode-connected and the top plate, and with it the well, stays a threshold below ``vdd`` until
the first hold. The figures are in doc/attempts/startup_junction.rst, and the item stands in signoff/pending.
