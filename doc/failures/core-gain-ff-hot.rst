Gain collapse at ff_hot
=======================

At ff and 85 C the lvt threshold falls while the gate-source voltage of the second-stage device does not, so the first
stage output sits high and the pair device beside it has only 0.42 V across it against 0.30 V of saturation voltage.
The first-stage gain dropped from 41 to 27. A longer pair did not help and cost 6 deg of sample-phase margin. The
second-stage device is now 5/3 wider per unit of current than the mirror, which lowers the first-stage output and lifts
the ff_hot gain from 67.4 to 68.5 dB, at the cost of about 1 mV of systematic offset that the flip-around cancels.
