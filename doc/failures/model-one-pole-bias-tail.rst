One-pole model against the resized core
=======================================

After the resize of ``fh_core`` the model bench read the model 15 to 39 % slower than the transistors in fast mode
and 15 to 20 % slower in slow mode (CI run of revision c59e183), against 10 %. Two causes were found. The model's
rate came from the open loop's gain at 1 MHz, and the closed hold loop of the resized core, with about 70 degrees of
margin, is 1.4 to 1.6 times faster than beta times that GBW. Its slew rate was timed from 1.0 to 1.2 V, where XM6 runs
short of headroom at 1.62 V, while the hold's step up slews from ``vref``. The model bench now takes the closed hold
loop's -3 dB bandwidth from an AC run (benches/model_amp.sp) and times the slew from 0.7 to 0.9 V
(benches/model_slew.sp), which brought ss_cold and fs_hot within 6 %.

The third cause is not in the model's form. Each output step couples into ``vbp`` through XM6, and ``vbp`` recovers
with a few nanoseconds in fast mode and about four times that in slow mode, which leaves a 3 mV overshoot and a slow
tail behind a fast crossing (doc/failures/core-bias-recovery.rst). A one-pole hold cannot show it, so the model is now
up to 19 % fast at ff_hot in fast mode and in slow mode. The rows stay in signoff/pending for the model's
second-order form (doc/attempts/model_settle.rst).
