* Bias mirror with mode select
.subckt fh_bias vdd vss iref slow vbp

* mode inverter
XMI1 fast slow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum length
XMI2 fast slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMI1 for a centred threshold

* reference diode and mirror
XMN0 iref iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA at 2 uA/um, long for mirror accuracy at the low drain voltage of ss_cold
XMN1 base iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1x branch, always on
XMN2 boost iref vss vss sky130_fd_pr__nfet_01v8 L=1 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 3x branch, fast mode only

* branch switches
XMS1 vbp vdd base vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, copies the drop of XMS2 per unit
XMS2 vbp fast boost vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ three units of XMS1

* PMOS diode
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 units of 10 um, 40 uA fast and 10 uA slow, the unit of XM5 and XM6 in fh_amp
.ends
