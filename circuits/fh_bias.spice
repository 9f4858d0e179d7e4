* Bias mirror with mode select
.subckt fh_bias vdd vss iref slow vbp

* mode inverter
XMI1 fast slow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum length
XMI2 fast slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMI1 for a centred threshold

* reference diode and its noise filter
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at 2 uA/um, long for mirror accuracy at the low drain voltage of ss_cold
XMC vss iref vss vss sky130_fd_pr__nfet_01v8 L=10 W=60 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ about 4.2 pF of gate capacitance, a pole near 5 MHz with XMN0's 138 uS at tt, so the diode's noise is filtered before the 8x mirror; 30 ns of time constant, short against the first sample after power-up

* mirror branches
XMN1 base iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2x branch, always on, 20 uA
XMN2 boost iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=30 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32 $ 6x branch, fast mode only, 60 uA

* branch switches
XMS1 vbp vdd base vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ always on, copies the drop of XMS2 per unit
XMS2 vbp fast boost vss sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ three units of XMS1

* PMOS diode and vbp capacitor
* Every output step kicks vbp through the gate-drain capacitance of XM6, and vbp's recovery, C/gm of XMP0, leaves a
* slow tail on the step up. XMP0 carries twice its first current, 80 uA in eight units instead of 40 uA in four, for a faster recovery.
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 units of 10 um at 10 uA each, 80 uA fast and 20 uA slow; 4 units left a 1 mV overshoot that decayed with 7 ns and set fast settling at fs, 1.62 V, 85 C (doc/failures/core-bias-recovery.rst)
XMF vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ about 1 pF from vbp to vdd, a quarter of the gates' own, so wiring that couples a moving net into vbp divides down; larger values stretch the recovery (doc/failures/core-bias-filter.rst)
.ends
