Bottom plate above vdd after a sample at vdd
============================================

After a sample of ``vin`` at ``vdd`` the held value lies above the output range, so through the hold the amplifier
output sits at 1.77 V at tt while the top plate stays near ``vref``. At the start of the next sample phase p1e closes
while p2 still holds the bottom plate on ``vout``, and the feedback switch moves the top plate towards the output by
more than a volt within a fraction of a nanosecond. Cs carries that edge to the bottom plate faster than the flip
switch can hold it, so the bottom plate reaches 1.90 V, 0.14 V above ``vout``, and the input switch's main device,
off with its gate at ``vss``, sees 105.8 % of the supply (overrange bench, tt, fast mode). p2 then opens and the
bottom plate stays there until p1 closes 1 ns later. With the first clock order p2 opened first and the bottom plate
rose to 2.27 V.

Within the input range the output is at most 1.3 V, the step onto the top plate is at most 0.75 V, and the kick stays
below ``vdd``. The cure needs the top plate to reach the output more slowly than the flip switch's time constant, or
the output to recover before p1e closes. Neither is made yet, so overrange_stress stands in signoff/pending with its
figures.
