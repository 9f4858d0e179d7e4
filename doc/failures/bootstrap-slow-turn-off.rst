Slow bootstrap turn-off
=======================

With a strong keeper on the control node and a weak bottom-plate reset, the first switch took 2.2 ns to turn off with
1.3 V in and drew about 800 fC through the follower and the reset device. The keeper is now weak (L = 1 um), the device
that releases the control node is stronger, and the reset device is stronger than the follower.
