Input switch above the supply with the passives low
===================================================

At ss, 1.62 V and -40 C with the resistors and capacitors at their low end, the settle bench read 100.40 % on the
stress row in fast mode and 100.41 % in slow mode (signoff sim of the settle bench on the crossings' configuration,
revision bb139e3, extracted core). Over ten mismatch samples it read 100.05 to 100.54 % in fast mode and 100.25 to
100.70 % in slow mode. The crossings had no such corner, because they put the passives against the transistors only at
tt and 1.8 V and at the hot, low-supply end with the passives high, and the stress row ran in fast mode only.

The peak comes as the input switch turns on with ``vin`` near 1.23 V. XMlift takes the bottom plate of the boost
capacitor from its floor towards the input, and the top plate rises with it, before XMboost has charged the gate. A
hand rerun of the fast-mode deck with the switch's nodes written out shows the bottom plate at 0.210 V, the gate at
0.152 V and the top plate at 1.778 V, 0.15 ns into the rise of p1. XMboost then holds 1.626 V from top to gate, and
XMcharge holds the same from drain to gate. Top to gate is the boost charge, the supply less the floor, plus the gate's
lag behind the bottom plate. With 12 kOhm the floor sat at 26 mV at this corner, so a lag of 58 mV took the device past
the supply.

The fix raises the floor, so the boost charge leaves room for the lag. The floor resistor of each switch is now 24 kOhm
(L = 26 um), which puts the floor at 50 to 110 mV. Hand reruns of the fast-mode deck at this corner compared the floor
against the devices that set the lag.

====================================================  ==============
Change to fh_bootstrap                                stress_pct
====================================================  ==============
none                                                  100.40
XMlift 0.42 um wide instead of 0.7 um                 100.02
XMstart 2 um wide instead of 1 um                     100.19
XMboost 1.26 um wide instead of 0.84 um               100.22
floor resistor 18.5 kOhm (L = 20 um)                  99.56
floor resistor 24 kOhm (L = 26 um), adopted           98.80
====================================================  ==============

The devices that set the lag move the figure by 0.2 to 0.4 % each. The narrower XMlift cuts the lag from 59 to 44 mV
and still reads 100.02 %, while the 24 kOhm floor gives 1.6 % with the lag unchanged (62 mV). In slow mode the adopted
floor reads 99.09 % at this corner, and 99.17 % at a ten times tighter reltol. Over the same ten mismatch samples it
reads 98.76 to 99.29 % in fast mode and 98.97 to 99.57 % in slow mode (signoff sim of the settle bench on the
crossings' configuration, revision 15c96af).

The higher floor takes about 50 mV from the boost charge at tt. In the sign-off run of revision 15c96af the SFDR falls
by about 1 dB, to 80.3 dB at tt and 72.5 dB at fs_hot, while settling, the held error and the turn-off after a sample at
``vdd`` do not move. The recovery after that sample is at most 0.45 mV at the locked corners and 0.54 mV at the 25
crossings in fast mode, highest at the new one. The stress row reads 96.2 to 98.0 % at the locked corners and 94.7 to
99.1 % at the 25 crossings, in both modes. Of the open rows, sampler_stress moves from 100.10 to 100.12 % at ss_cold in
fast mode (100.089 to 100.111 % at reltol 1e-5) and from 101.82 to 101.73 % in slow mode, overrange_stress falls by 0.3
to 2.8 %, overrange_sampler_stress rises by at most 0.16 %, and the start-up rows do not rise.
