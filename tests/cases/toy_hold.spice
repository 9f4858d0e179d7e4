* Behavioural sample-and-hold with known settling, capture and supply current
.param capture_tau=0.5n up_tau=3n down_tau=6n load=4.5k

.subckt fujara_hold vdd vss vin vout vref iref clk slow
Xhold vdd vss vin vout vref iref clk slow vout fujara_hold_open
.ends fujara_hold

.subckt fujara_hold_open vdd vss vin vout vref iref clk slow aout
Xinput vdd vss vin held clk clk fh_bootstrap
Xflip vdd vss aout held clk clk fh_bootstrap
Xsampler vdd vss held top aout clk clk fh_sampler

* track vin while clk is low, with a time constant of capture_tau on 1 pF
Bcapture vss held I={v(clk) < v(vdd)/2 ? (v(vin)-v(held))/(capture_tau/1p) : 0}
Cheld held vss 1p

* settle towards the sample in the hold and towards vref in the sample phase
Bgoal goal vss V={v(clk) > v(vdd)/2 ? v(held) : v(vref)}
Bfollow vss settled I={(v(goal)-v(settled))/(v(goal) > v(settled) ? up_tau/1p : down_tau/1p)}
Csettled settled vss 1p
Eout aout vss settled vss 1

* known supply load and reference sink
Rload vdd vss {load}
Riref iref vss 10k
.ends fujara_hold_open
