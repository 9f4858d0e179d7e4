Attempts on the sampled noise
=============================

The design's target is at most 300 uV rms of sampled noise at tt in fast mode, on the noise bench (benches/noise.sp
and benches/noise.py). The first drawn core read 485 uV there. Every attempt below was run with the noise bench at tt
in fast mode on the schematic of ``fh_core`` (``signoff sim signoff/fujara_hold.toml noise --corner tt --at slow=0
--schematic``), with the loop, gain and settle benches at the corners named for its cost. The final figure on the
extracted core is in the datasheet and in signoff/pending.

Where the noise comes from
--------------------------

In the first core the NMOS mirror load carried 56 % of the sampled noise power, the ``iref`` diode through ``vbp``
14 %, the input pair 13 % and the second stage 5 %. The kit's NMOS noise factor   is about 2.2 against 0.95 for the lvt
pair, and gm3 was about 1.9 gm1. In the sampled output the pair's share scales roughly with 1/Cc and the load's with
gm3/(gm1 Cc).

.. list-table::
   :header-rows: 1

   * - Change
     - tt fast
     - Why it was kept or dropped
   * - First core (schematic)
     - 495.3 uV
     - 
   * - 1. Load 40/0.6 over 1.0 kOhm, 4.2 pF gate capacitor on ``iref``
     - 395.9 uV
     - dropped: mirror pole near 260 MHz, sample loop 63.1 deg at ff_hot
   * - 2. Load 30/0.6 over 0.85 kOhm, the same ``iref`` filter
     - 405.1 uV
     - kept: every loop within 0.55 deg, fs_hot settling unchanged (37.7 ns)
   * - 3. As 2 with 3.5 kOhm and 5 pF from ``vbp`` to ``vdd``
     - 318.5 uV
     - dropped: fs_hot 38.9 ns, sample loop 63.0 deg, XM1 left with 0.04 V at fs, 1.62 V, 85 C, first sample after the change to fast mode 6.3 mV off
   * - 4. As 2 with the speed resize: pair 40 um at 40 uA, I5 80 uA, Cc 0.68 pF behind a 700 Ohm nulling resistor
     - 423 uV
     - wider bandwidth; taken on to 5
   * - 5. As 4 with Cc 0.76, 0.84, 0.89 and 0.99 pF
     - 406, 392, 379 and 368 uV
     - fs_hot settling 34.0, 29.7, 34.8 and 40.1 ns; 0.99 pF with 100 uA of tail settled in 31.9 ns
   * - 6. As 4 with Cc 0.80 pF, XMP0 at twice its first current and 1 pF on ``vbp``
     - 398 uV
     - 29.2 ns at fs_hot, but 62.1 deg in the sample loop at ff_hot without Magic's plate coupling
   * - 7. As 6 with Cc 0.84 pF (the resized core)
     - 391 uV
     - adopted: 32.2 ns at fs_hot on the schematic, 63.4 deg in that loop

Why 300 uV is out of reach
--------------------------

In the adopted core the mirror load and its resistors carry about 42 % of the power, the pair 19 %, the second stage
11 % and the rest of the amplifier and the switches the remainder. Degeneration   beyond 0.85 kOhm needs headroom that
XM1 does not have at fs, 1.62 V, 85 C, because each kOhm lifts the mirror node by 80 mV while the step up steers the
whole tail into XM1. A shorter load loses the gain row there, and a longer one the mirror pole. The remaining lever is
Cc with gm1 and I5 scaled: the noise power falls roughly as 1/Cc, so 300 uV needs about 1.4 pF, with I5 near 140 uA
and gm7 raised to keep the second pole. The slow mode draws a quarter of the amplifier's current plus the bias and
``iref``, so that core would draw more than the 0.15 mA that the slow mode keeps. The target stays open in
signoff/pending with its best figure.
