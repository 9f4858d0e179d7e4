Model with the ADC's charge sharing
===================================

The first model carried the ADC's 1 pF as its load and shared its charge with 0.5 pF at ``vout`` the instant the ADC
switch closed. At tt in fast mode it then read 37.2 ns for the step up and 36.7 ns for the step down, where the
transistors take 34.0 and 23.2 ns. In the circuit the second stage absorbs the kick within a nanosecond, because Cc
makes the output look like 1/gm7 at high frequency, so the loop never sees most of it. The model now has no ADC load,
and its GBW is measured with the 1.5 pF hold load. With the parameters of the final block runs it reads 35.4 and
26.4 ns at tt, 4.1 % from the transistors on the worse step.
