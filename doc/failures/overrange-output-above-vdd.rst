Output above vdd after a sample at vdd
======================================

After a sample of ``vin`` at ``vdd`` the amplifier holds ``vout`` at 1.79 V at tt, 13 mV below ``vdd``. When the ADC
switch opens 2 ns before ``clk`` falls, its channel charge and gate edges lift ``vout`` to 1.844 V for about 0.3 ns,
and XMfb, with ``vout`` on its drain and its body at ``vss``, reads 102.5 % of the supply (overrange bench, tt, fast
mode, extracted core, revision 1480f92). Within the input range the same edge moves ``vout`` by about as much from at
most 1.3 V and stays far below ``vdd``.

This sets overrange_sampler_stress once the dummy no longer sees the top plate's dip. With the dummy replaced by a
capacitor (attempt 6 on the overrange rows) the row reads 101.6 to 102.6 % at the four locked corners. The fix is the
same as for the bottom-plate kick, a held output limited below ``vdd`` by about 0.15 V, which no threshold-referenced
clamp gives without touching the in-range output at some corner. The attempts are recorded in the attempts on the
overrange stress rows, section Why the rows are out of reach.
