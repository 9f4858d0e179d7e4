Margin at ff_hot with a faster first stage
==========================================

The pair at W = 40 um carrying 80 uA, Cc cut to 0.68 pF and a 700 Ohm nulling resistor in series with it brought fast
settling at fs_hot from 37.7 to 33.8 ns on the schematic. The sample-phase loop at ff_hot then read 62.4 deg in fast
mode and 60.9 deg in slow mode, and the hold loop 62.4 deg in slow mode, against 64.4, 65.6 and 66.6 deg before. The
resistor was sized against 1/gm7 in fast mode. In slow mode gm7 is a quarter, so 1/gm7 is about as large as the
resistor and its zero adds no phase there, while gm1, and GBW with it, falls only by about 2.3. The exploratory runs
behind that sizing had read the sample loop only at ff, 1.98 V, -40 C and the hold loop only in fast mode.

The resized core keeps the 700 Ohm resistor, with Cc at 0.84 pF and twice the bias diode's current, and reads at
least 64.6 deg in both loops and both modes at ff_hot on the extracted core. Read the sample loop at ff_hot in slow
mode whenever GBW moves, because that loop has the least margin.
