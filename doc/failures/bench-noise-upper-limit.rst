Noise integral at the upper limit
=================================

The noise bench integrates each part of the spectrum to an upper limit and stops when the last decade below it holds
more than 1 % of that part's power. With the resized core the part outside the amplifier read 0.98 % at tt in fast
mode and 1.13 % with a wider pair, where the first core read 0.54 %. That part is the feedback switch, its dummy and
the bootstrapped switches, whose spectra fall as 1/f^2 above a corner near 1.5 THz, and the quieter amplifier
leaves less power below it. The integral did converge, but too close to the limit. Both analyses now run to 1e16 Hz,
where the last decade holds about a tenth as much, and the 1 % check is unchanged.
