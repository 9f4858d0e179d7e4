Bootstrap well forward bias at power-up
=======================================

During the supply ramp the n-well of each boost capacitor's charging PMOS (XMcharge) sits on the capacitor's top plate,
which lags ``vdd``. The device's p+ source at ``vdd`` then forward-biases its well, which can trigger latch-up at every
power-up. The settle bench prints the largest forward bias of any diffusion or well junction in either bootstrapped
switch as ``bootstrap_power_up_v``. It reads 0.91 V at tt on the flip switch's XMcharge, 61 ns into the 100 ns ramp.

The figure depends on when the clock generator's latch resolves during the ramp. It read 0.78 V at tt with the old
clock order. The fix belongs to the switch, with a well that follows the higher of ``vdd`` and the top plate or a
charging path that keeps the top plate with ``vdd``. The item stands in signoff/pending.
