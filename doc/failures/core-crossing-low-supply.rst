Gain at ff, 1.62 V and 85 C
===========================

At this crossing, with the output at 1.3 V, the second-stage load has only 0.32 V across it against 0.18 V of saturation
voltage, and the gain read 65.8 dB. Wider PMOS units raised it to 66.7 dB but slowed fast settling to 33 to 37 ns, and
shorter ones lowered it. With the second-stage change made for ff_hot the crossing reads 66.5 dB, 0.5 dB above the limit.
The crossing is not a corner of the sign-off, and its margin is thin.
