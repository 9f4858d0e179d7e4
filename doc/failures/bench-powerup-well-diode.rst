Power-up stop on the p-well diode
=================================

With ``vin`` at 1.3 V before ``vdd``, the power-up bench on a 1 us supply ramp stopped with a time step too small at
ss_cold (411 ns, ``vdd`` at 0.34 V) and at ff_hot (745 ns, ``vdd`` at 1.08 V). The same deck ran to the end with ``vin``
at 0 V and ``clk`` running, and stopped with ``clk`` held low and ``vin`` at 1.3 V, so the clock is not the cause. It
also ran to the end with the switches' XDpwell taken out, or with a 10 ns supply ramp.

In the sample phase the input switch's p-well follows ``vin`` by design. While ``vdd`` is below ``vin`` the p-well
then forward-biases its deep n-well, XDpwell, which is the kit's pw2dn diode entered as an equivalent perimeter. Each
stop came when that diode's forward bias reached 0.5 of its temperature-adjusted sidewall potential (0.22 V at 85 C,
0.33 V at -40 C). ngspice 45 forms the sidewall depletion charge above that point with the bottom junction's F1
coefficient, so the charge steps there and no time step can cross it. A lone pw2dn with area 1e-6 um2 and perimeter
93 um, fed from a 0 to 0.4 V ramp through 1 kOhm, stops at 0.219 V at 85 C, 0.268 V at 27 C and 0.32 V at -40 C, and
runs through with its perimeter set to zero. An area entry alone runs through on its own but stops the whole circuit
at ff_hot at 138 ns, since the kit divides the series resistance by the area.

A ``vin`` that is present at the operating point leaves the p-well at its leakage balance, 0.46 V above a ``vdd`` at
0 V at ss_cold, and the 10 ns ramp then stopped on the way back through the same point. The power-up bench therefore
steps ``vin`` in at 20 ns with a 2 ns edge and ramps the supply in 10 ns after 200 ns at 0 V, so the p-well stays within
0.1 V of ``vdd`` and every corner runs to the end in both modes. A 1 us ramp with ``vin`` present still forward-biases
the p-well, and the cure is the switch's well (a deep n-well that follows the higher of ``vdd`` and ``vin``), reworked
with the switch's power-up item in signoff/pending.
