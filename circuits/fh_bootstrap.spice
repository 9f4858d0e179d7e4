* Bootstrapped NMOS switch
.subckt fh_bootstrap vdd vss in out on onb clock_high

* Pass the signal, p-well on bot
XMswitch in gate out bot sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 127 Ohm at ss_cold, in 1.3 V
XMfollow in gate bot bot sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bot tracks in within 0.5 ns
XMlift in on bot bot sky130_fd_pr__nfet_01v8 L=0.15 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ keeps bot above vss while gate charges

* Switch the gate between top and bot
XMboost gate drive top well sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow enough that XMlift catches bot
XMdischarge gate drive bot bot sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate to bot in 0.1 ns
XMhold drive gate bot bot sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to XMrelease

* Drive the control node from the clock
XMstart drive on bot bot sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drive low in 0.1 ns
XMrelease drive on clock_high clock_high sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ overpowers XMhold at turn-off

* Reset and recharge the boost capacitor
* At turn-off with in high, XMreset pulls bot down against XMfollow before XMdischarge can conduct,
* so top and gate fall with bot instead of being discharged from above vdd.
XMreset bot onb floor vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers XMfollow at turn-off
XMcharge top gate vdd well sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top back at vdd within 5 ns
* Rest bot on a floor of its own a little above vss
* Each switch resets into its own floor, whose capacitor holds a reset's bump near 50 mV. The floor is what keeps
* XMboost and XMcharge inside the supply at turn-on, when XMlift lifts bot ahead of the gate by about 60 mV and top
* to gate is the boost charge plus that lag.
XRfloor floor vss vss sky130_fd_pr__res_high_po W=0.35 L=26 $ about 24 kOhm, a floor averaging 50 to 110 mV with the bleed and the resets and up to 0.16 V just after a reset, lowest at ss and cold with the passives low
XMbleed clock_high clock_high floor vss sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 3 uA, the floor with the clock stopped and the load that sets clock_high
XCfloor floor vss sky130_fd_pr__cap_mim_m3_1 W=44.5 L=44.5 $ 4 pF to vss, not vdd, so that a supply ramp does not lift the floor; 2 pF lets a reset against an input at vdd lift it and the switch stays on at ss_cold
XCboost top bot sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 $ boost ratio 0.82 to 0.87

* Hold the n-well of XMcharge and XMboost at the higher of vdd and top
* top lags vdd at power-up and while it recharges, so a well on top would be forward-biased by XMcharge's source.
* The cross-coupled pair settles the well when top and vdd are a threshold apart, and the clocked pair moves it
* with the switch, so it follows top at turn-on and comes down with the gate at turn-off.
XMwellvdd well top vdd well sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well to vdd while top lags vdd
XMwelltop well vdd top well sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well to top once top is well above vdd
XMwellon well drive top well sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well follows top as it boosts
XMwelloff well gate vdd well sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ well down with the gate in 0.1 ns, 110 % stress at W=1

* Couple the clock edges
XCbalance onb drive sky130_fd_pr__cap_mim_m3_1 W=1 L=1 $ cancels the on feedthrough into drive
* At ss_cold XMboost cuts off before XMdischarge conducts, so XCkick pulls the floating gate down with on.
XCkick on gate sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 $ 0.2 V gate kick on each edge

* Model the well junctions
* The p-well bottom (60 um2, perimeter 32 um) is entered as equivalent perimeter because the
* kit divides the pw2dn series resistance (9e-10) by area, which stalls ngspice above about 1e-4 um2.
XDpwell bot vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-6 perim=93 $ p-well of about 60 um2 with a 32 um edge, as equivalent perimeter
XDdeep vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=140 perim=48 $ deep n-well under the p-well, about 10 um by 14 um
XDnwell vss well sky130_fd_pr__model__parasitic__diode_ps2dn area=48 perim=28 $ n-well of the six PMOS on well, about 6 um by 8 um
.ends fh_bootstrap
