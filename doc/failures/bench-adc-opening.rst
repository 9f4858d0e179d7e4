Held value read on the ADC's opening edge
=========================================

The settle bench first read the held value at the instant the ADC switch's gate had fallen 1 % from ``vdd``. A test on a
behavioural sample-and-hold with an exact answer read 1.1 mV of error there, because the sample lay between a time
point on the gate's corner and the next one, and took part of the opening kick. The bench now reads the held value
0.1 ns before the gate starts to fall, and the behavioural test reads below 0.1 mV.
