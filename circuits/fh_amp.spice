* Two-stage Miller amplifier
.subckt fh_amp vdd vss inp inn out vbp

* input pair
* The pair is pfet_01v8_lvt because pfet_01v8 needs its source above 1.62 V with the gates at 0.6 V at ss and -40 C.
* Its n-well is tied to the common source. The extracted layout carries that well's junction capacitance to the substrate.
XM1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ gm1 of about 280 uS at 40 uA, GBW = gm1/Cc near 55 MHz at tt (Design procedure for a two-stage operational amplifier, Important relations); widened with I5, so the pair's source and the tail's headroom at ss and -40 C stay where 32 um at 30 uA put them; L of 2 keeps XM2's drain-source voltage up at fs and 85 C
XM2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to XM1

* mirror load
* The load has poly source resistors. For the same headroom they lower its noise current more than a longer device
* would, and their drop does not grow with the NMOS threshold at fs and 85 C as a triode device's would.
XM3 mirror mirror mirror_source vss sky130_fd_pr__nfet_01v8 L=0.6 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ wide for a low Vgs3 (0.65 V at tt), which makes room for XR3's drop, so XM1 keeps about 0.15 V above its saturation voltage at fs, 1.62 V, 85 C; L of 0.6 with XR3 keeps the first-stage output conductance below that of a 15/1 load; mirror pole Gm3/(Cgs3 + Cgs4) near 350 MHz at tt, about 6 GBW (Design procedure for a two-stage operational amplifier, Calculation of initial values), held by the loop rows
XR3 mirror_source vss vss sky130_fd_pr__res_high_po W=1.41 L=2.5 $ 0.85 kOhm at tt, gm3 R about 0.5, so the load's noise power is about 0.64 of an undegenerated one's; each further kOhm lifts the mirror node by 80 mV while the step up steers the whole tail into XM1 (doc/failures/core-mirror-degeneration.rst)
XM4 stage1 mirror stage1_source vss sky130_fd_pr__nfet_01v8 L=0.6 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ matched to XM3
XR4 stage1_source vss vss sky130_fd_pr__res_high_po W=1.41 L=2.5 $ matched to XR3

* tail and output load
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 units of 10 uA, I5 = 80 uA for SR = I5/Cc near 100 V/us (Design procedure for a two-stage operational amplifier, Important relations); at ss, 1.62 V, -40 C it keeps about 0.12 V against 0.14 V of saturation voltage and carries about 67 uA
XM6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=350 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44 $ 35 units, I7 = 350 uA, (W/L)6 = (W/L)5 I7/I5 (Design procedure for a two-stage operational amplifier, Calculation of initial values)

* second stage
XM7 out stage1 vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 $ gm7 of 6.3 mS at tt and 5 mS at 85 C, about 20 gm1 (Design procedure for a two-stage operational amplifier, Calculation of initial values); the low density holds stage1 low, for XM2's drain at fs and 85 C

* Miller branch
* The MIM top plate is the first terminal. The bottom plate goes on out, so its substrate capacitance loads the driven node and not stage1.
XRZ stage1 miller vss sky130_fd_pr__res_high_po_2p85 L=4.9 $ 700 Ohm, above 1/gm7 in fast mode, so the right-half-plane zero moves into the left half-plane and buys 3 to 4 deg of margin (Design procedure for a two-stage operational amplifier, Important relations); 620 to 820 Ohm over the passive corners
XCC miller out sky130_fd_pr__cap_mim_m3_1 W=20.3 L=20.3 $ 0.84 pF, above 0.22 of the 1.5 pF load (Design procedure for a two-stage operational amplifier, Calculation of initial values); 0.80 pF settled 3 ns faster at fs_hot but kept only 62.1 deg in the sample loop at ff_hot once the plate coupling that Magic adds was taken off (doc/failures/core-miller-plate-coupling.rst)
.ends
