Sample-phase clock order
========================

The clock generator took p1e and p1 from one latch output, with p1 behind a delay chain, so at the start of the sample
phase p1e closed about 0.4 ns before p1. The feedback switch then pulled the top plate of Cs to the amplifier output while
the bottom plate floated. After a sample of ``vin`` at ``vdd`` the overrange bench read 125.1 % stress in the
bootstrapped switches at tt. The same generator gave a p1e lead of 0.293 ns and a p1-to-p2 gap of
0.295 ns at ff, -40 C and 1.98 V, both below the 0.3 ns floor.

p1e now comes straight from ``clk``, and the hold side of the latch is released by p1e sensed at its pin, so p2 opens
only after p1e has closed. The sense chain is slow only on that edge, which keeps p2 closed for 1.1 ns after p1e
closes at tt (0.73 to 1.7 ns over the crossings) and leaves ``clk`` to p2 unchanged. p1 follows p2's opening through the
latch as before. The inverters that set the p1-to-p2 gap are now 0.7 um long, which gives 0.35 ns at the fastest
crossing.

A first version with only 0.3 ns between p1e closing and p2 opening read 113.9 % on the overrange bench. The amplifier
output still sat near ``vdd`` when p2 let go of the bottom plate, and the top plate kept rising toward it.
