* fujara-hold sample-and-hold
.include fh_clkgen.spice
.include fh_bootstrap.spice
.include fh_sampler.spice
.include fh_core.spice

* Top level with the amplifier output on a port of its own, so that a loop bench can break it there
.subckt fujara_hold_open vdd vss vin vout vref iref clk slow aout

* clocks
Xclocks vdd vss clk p1 p1b p1e p1eb p2 p2b clock_high body_low fh_clkgen

* input and flip switches
Xinput vdd vss vin bot p1 p1b clock_high fh_bootstrap
Xflip vdd vss vout bot p2 p2b clock_high fh_bootstrap

* sampling capacitor and feedback switch
Xsampler vdd vss bot top vout p1e p1eb body_low fh_sampler

* amplifier and bias
Xcore vdd vss iref slow vref top aout fh_core

* wire loads of the routes between blocks
* The drawn fh_core brings its own wiring through its extraction, so none of these lies inside it.
Cw_vin vin vss 15f $ pad side route to the input switch
Cw_vref vref vss 10f $ pin route to the amplifier's inp
Cw_iref iref vss 10f $ pin route to the bias diode
Cw_bot bot vss 40f $ two switches and the MIM bottom plate, which adds about 3 % of Cs to the substrate
Cw_top top vss 8f $ kept short, it divides the hold feedback
Cw_aout aout vss 10f $ amplifier output to the switch ends
Cw_vout vout vss 30f $ output route and both switch ends
Cw_p1 p1 vss 6f $ about 30 um of clock route to the input switch
Cw_p1b p1b vss 6f $ as p1
Cw_p1e p1e vss 8f $ longer route to the feedback switch
Cw_p1eb p1eb vss 6f $ route to the dummy beside the feedback switch
Cw_p2 p2 vss 6f $ about 30 um of clock route to the flip switch
Cw_p2b p2b vss 6f $ as p2
Cw_clk clk vss 10f $ pin route to the clock generator
Cw_clock_high clock_high vss 12f $ about 60 um of rail from the clock generator to both switches
Cw_body_low body_low vss 6f $ route from the clock generator to the sampler's p-well
.ends fujara_hold_open

.subckt fujara_hold vdd vss vin vout vref iref clk slow
Xhold vdd vss vin vout vref iref clk slow vout fujara_hold_open
.ends fujara_hold
