Bottom plate above vdd after a sample at vdd
============================================

After a sample of ``vin`` at ``vdd`` the held value lies above the output range, so through the hold the amplifier
output sits at 1.78 V at tt while the top plate stays near ``vref``. At the start of the next sample phase p1e closes
while p2 still holds the bottom plate on ``vout``, and the feedback switch pulls the top plate towards the output. Cs
carries that edge to the bottom plate faster than the flip switch can hold it, so the bottom plate rises above
``vout``. An NMOS feedback switch with its gate at ``vdd`` passes only about 1.1 V, so the top plate keeps creeping up
for several nanoseconds after the first edge.

With ``vref`` at 0.55 V (revision 38ce7fe) the first kick set the figure. The bottom plate reached 1.90 V while p2 was
still closed, and the input switch's main device, off with its gate at ``vss``, saw 105.8 % of the supply (overrange
bench, tt, fast mode). With ``vref`` at 0.6 V (revision d1a662c) the kick has mostly decayed by the time p2 opens, but
in the 0.8 ns gap before p1 closes the bottom plate floats and follows the creeping top plate up to 1.90 V, and the
flip switch's main device, its gate at ``vss``, reads 106.0 % at tt and 108.3 % at ff_hot. With the first clock order
p2 opened first and the bottom plate rose to 2.27 V.

Within the input range the output is at most 1.3 V, which the feedback switch passes, the step onto the top plate is at
most 0.75 V, and the kick stays below ``vdd``. The cure needs a feedback switch that passes the whole output range, or
a bottom plate that never floats, which the non-overlap of p1 and p2 rules out. Three attempts are recorded in
doc/attempts/overrange.rst, and overrange_stress stands in signoff/pending with its figures.
