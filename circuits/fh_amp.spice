* Two-stage Miller amplifier
.subckt fh_amp vdd vss inp inn out vbp

* input pair
* The pair is pfet_01v8_lvt because pfet_01v8 needs its source above 1.62 V with the gates at 0.6 V at ss and -40 C.
* Its n-well is tied to the common source. The extracted layout carries that well's junction capacitance to the substrate.
XM1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ gm1 of 220 uS at 30 uA for GBW = gm1/Cc near 48 MHz (Design procedure for a two-stage operational amplifier, Calculation of initial values); L of 2 raises the tail, which keeps XM2's drain-source voltage up at fs and 85 C; the extracted core reads 40 MHz at tt in the model bench
XM2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt L=2 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matched to XM1

* mirror load
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ long for first-stage gain; mirror pole gm3/(2 Cgs3) near 500 MHz at tt, about 10 GBW (Design procedure for a two-stage operational amplifier, Calculation of initial values), 430 MHz with all 157 fF on the node
XM4 stage1 mirror vss vss sky130_fd_pr__nfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matched to XM3

* tail and output load
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 6 units of 10 uA, I5 = 60 uA for SR = I5/Cc of 80 V/us (Design procedure for a two-stage operational amplifier, Important relations), 0.16 V saturation voltage; at ss, 1.62 V, -40 C it keeps only 0.124 V with vref at 0.6 V and carries 53 uA; the extracted core slews at 67 V/us rising and 86 V/us falling at tt in the model bench
XM6 out vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=350 nf=35 ad=52.2 as=52.2 pd=370.44 ps=370.44 $ 35 units, I7 = 350 uA, (W/L)6 = (W/L)5 I7/I5 (Design procedure for a two-stage operational amplifier, Calculation of initial values)

* second stage
XM7 out stage1 vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=250 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08 $ gm7 of 6.3 mS at tt and 5 mS at 85 C, above 10 gm1 (Design procedure for a two-stage operational amplifier, Calculation of initial values); the low density holds stage1 low, for XM2's drain at fs and 85 C

* Miller capacitor
* The MIM top plate is the first terminal. The bottom plate goes on out, so its substrate capacitance loads the driven node and not stage1.
XCC stage1 out sky130_fd_pr__cap_mim_m3_1 W=18.8 L=18.8 $ 0.72 pF, above 0.22 of the 1.5 pF load (Design procedure for a two-stage operational amplifier, Calculation of initial values), raised from 0.6 pF for margin in the sample-phase loop
.ends
