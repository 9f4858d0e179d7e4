* Non-overlapping clock generator
* Typed out by circuits/gen_clkgen.py; change the script, not this file
.subckt fh_clkgen vdd vss clk p1 p1b p1e p1eb p2 p2b clock_high body_low

* make the clock rails
* The lines of the boosted switches rise to clock_high, a little below vdd, because a gate held at vdd
* against a body at vss reads above the supply at every edge that couples into it.
XRhigh vdd clock_high vss sky130_fd_pr__res_high_po W=0.35 L=13 $ about 12 kOhm, 60 to 150 mV with the floors' bleeds and the edges
XMreservoir_high vss clock_high vss vss sky130_fd_pr__nfet_01v8 L=12 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.4 pF for the rising edges

XRbody body_low vss vss sky130_fd_pr__res_high_po W=0.35 L=40 $ about 36 kOhm, about 60 mV with its bleed
XMbleed_body body_low vss vdd vdd sky130_fd_pr__pfet_01v8 L=6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1.6 uA from vdd, apart from the clock rail so that no edge reaches it
XCbody body_low vss sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 $ 1 pF to vss, not vdd, so that a supply ramp does not lift the p-well

* invert the clock
* The clk pin reaches gates only. A pass gate from clk put its diffusions on the pin, so a clock applied
* before vdd forward-biased the p+ drain into the n-well and drove the clock into the supply.
XM1 clk_bar clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
XM2 clk_bar clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the nand and the p1eb inverter

* cross-couple the nand pair
* The hold side is released by p1e itself, so p2 opens only once the feedback switch is closed.
XM3 sample_n clk_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, drives two small gates
XM4 sample_n hold_done vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, drives two small gates
XM5 sample_n clk_bar sample_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the single nfet
XM6 sample_stack hold_done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the single nfet
XM7 hold_n p1e_seen vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, drives two small gates
XM8 hold_n sample_done vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, drives two small gates
XM9 hold_n p1e_seen hold_stack vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the single nfet
XM10 hold_stack sample_done vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the single nfet

* drive p1e and p1eb from the clock
* These two swing rail to rail, because a step of a clock rail would reach the top plate through the
* feedback switch and its dummy while the output settles. Their devices sit on body_low instead.
* Each output stage has split gates. The skewed predrivers switch on the incoming driver device
* before the outgoing one lets go, so gate coupling cannot push the output far past a rail.
XM11 early clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice the nfet for equal edges
XM12 early clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the p1e stage
XM13 early_pass clk_bar vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ twice the nfet for equal edges
XM14 early_pass clk_bar vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ drives the p1eb stage
XM15 p1e_ngate early vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise, pull-down starts first
XM16 p1e_ngate early vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, pull-down lets go last
XM17 p1e_pgate early vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, pull-up lets go last
XM18 p1e_pgate early vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, pull-up starts first
XM19 p1e p1e_pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 45 fF edge in about 0.15 ns
XM20 p1e p1e_ngate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 45 fF edge in about 0.15 ns
XM21 p1eb_ngate early_pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise, pull-down starts first
XM22 p1eb_ngate early_pass vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, pull-down lets go last
XM23 p1eb_pgate early_pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, pull-up lets go last
XM24 p1eb_pgate early_pass vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, pull-up starts first
XM25 p1eb p1eb_pgate vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 30 fF edge in about 0.15 ns
XM26 p1eb p1eb_ngate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 30 fF edge in about 0.15 ns

* sense p1e at its pin
* Only the edges that follow p1e closing are slow. p2 then stays closed for about 1 ns at tt after
* p1e closes, which lets the top plate move while the bottom plate is still driven.
XM27 p1e_low p1e vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise keeps p2 rising on time
XM28 p1e_low p1e vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1e to p2 overlap
XM29 p1e_high p1e_low vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1e to p2 overlap
XM30 p1e_high p1e_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast fall keeps p2 rising on time
XM31 p1e_seen p1e_high vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise keeps p2 rising on time
XM32 p1e_seen p1e_high vss vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1e to p2 overlap

* delay p1 behind the latch
XM33 sample sample_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
XM34 sample sample_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one stage load
XM35 sample_slow sample vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the p1e to p1 delay
XM36 sample_slow sample vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1e to p1 delay
XM37 late_slow sample_slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the p1e to p1 delay
XM38 late_slow sample_slow vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1e to p1 delay
XM39 late_n late_slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
XM40 late_n late_slow vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores the edge
XM41 late late_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
XM42 late late_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one stage load

* drive p1 and p1b
XM43 late_pass vdd late_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, delay of one small inverter
XM44 late_pass vss late_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, delay of one small inverter
XM45 p1_ngate late vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise, pull-down starts first
XM46 p1_ngate late vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, pull-down lets go last
XM47 p1_pgate late vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, pull-up lets go last
XM48 p1_pgate late vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, pull-up starts first
XM49 p1 p1_pgate clock_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF edge in about 0.15 ns
XM50 p1 p1_ngate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF edge in about 0.15 ns
XM51 p1b_ngate late_pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise, pull-down starts first
XM52 p1b_ngate late_pass vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, pull-down lets go last
XM53 p1b_pgate late_pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, pull-up lets go last
XM54 p1b_pgate late_pass vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, pull-up starts first
XM55 p1b p1b_pgate clock_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF edge in about 0.15 ns
XM56 p1b p1b_ngate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF edge in about 0.15 ns

* drive p2 and p2b
XM57 hold hold_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for equal edges
XM58 hold hold_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one stage load
XM59 hold_pass vdd hold_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ always on, delay of one small inverter
XM60 hold_pass vss hold_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, delay of one small inverter
XM61 p2_ngate hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise, pull-down starts first
XM62 p2_ngate hold vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, pull-down lets go last
XM63 p2_pgate hold vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, pull-up lets go last
XM64 p2_pgate hold vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, pull-up starts first
XM65 p2 p2_pgate clock_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF edge in about 0.15 ns
XM66 p2 p2_ngate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF edge in about 0.15 ns
XM67 p2b_ngate hold_pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast rise, pull-down starts first
XM68 p2b_ngate hold_pass vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall, pull-down lets go last
XM69 p2b_pgate hold_pass vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise, pull-up lets go last
XM70 p2b_pgate hold_pass vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fast fall, pull-up starts first
XM71 p2b p2b_pgate clock_high vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 fF edge in about 0.15 ns
XM72 p2b p2b_ngate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 40 fF edge in about 0.15 ns

* delay the feedback
* The p1 and p2 feedback is taken ahead of the output stages. Their delays match, so the gaps
* at the pins follow the long-channel inverters below.
XM73 done_slow late_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the p1 to p2 gap
XM74 done_slow late_n vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1 to p2 gap
XM75 sample_done done_slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.7 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the p1 to p2 gap
XM76 sample_done done_slow vss vss sky130_fd_pr__nfet_01v8 L=0.7 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p1 to p2 gap
XM77 hold_slow hold_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the p2 to p1 gap
XM78 hold_slow hold_n vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p2 to p1 gap
XM79 hold_done hold_slow vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel sets the p2 to p1 gap
XM80 hold_done hold_slow vss vss sky130_fd_pr__nfet_01v8 L=0.6 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel sets the p2 to p1 gap

.ends fh_clkgen
