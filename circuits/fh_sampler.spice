* Sampling capacitor and feedback switch
.subckt fh_sampler vdd vss bot top out p1e p1eb body_low

* sampling capacitor, top plate first, bottom plate on the switched side
XCs top bot sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF at 2 fF/um2 with the kit's 0.15 um edge term

* feedback switch and its dummy
XMfb top p1e out body_low sky130_fd_pr__nfet_01v8 L=0.15 W=24 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 140 Ohm at ss_cold with both ends at 0.6 V
XMdum top p1eb top body_low sky130_fd_pr__nfet_01v8 L=0.15 W=11.5 nf=3 ad=2.2233 as=2.2233 pd=16.493 ps=16.493 $ takes back the top plate's half of the switch's channel charge, a little under half for the p1eb edge

* Model the isolated p-well
* Both devices sit in a p-well on body_low, a little above vss, so that a clock edge past vdd on a gate stays
* within the supply of the body. A deep n-well on vdd isolates it.
XDpwell body_low vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=120 $ p-well of about 80 um2 with a 36 um edge, as equivalent perimeter
XDdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=180 perim=54 $ deep n-well under the p-well, about 12 um by 15 um
.ends fh_sampler
