* Slew rate of the amplifier core for the model
.include ../circuits/fh_core.spice

.param slow=0 powered=1 ramp=1n overdrive=0.5 scale={1+3*slow}

.include supplies.inc

* Core with the hold load, in unity gain at DC through 1 GOhm, its input stepped through 10 pF by the overdrive each way
* The first step starts from the balanced core at vref, as the hold does. The pair steers its whole tail current only
* beyond about 0.5 V, so a smaller step reads a lower slew rate.
Xslew vdd 0 iref slow vref inn out fh_core
XCload 0 out sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
Rfeedback out inn 1g
Ccouple inn drive 10p
Vdrive drive 0 pwl(0 0 {20n*scale} 0 {20n*scale+1n} {-overdrive} {320n*scale} {-overdrive} {320n*scale+1n} {overdrive})
Vscale time_scale 0 {scale}

.control
op
let stop = 620n*v(time_scale)
let fall_from = 320n*v(time_scale)
set stop = "$&stop"
set fall_from = "$&fall_from"

* time the slew over 0.2 V of the output range in each direction
* The hold's step up slews from vref at 0.6 V, so the rise is timed from 0.7 to 0.9 V; higher up, XM6 runs short of
* drain-source voltage at 1.62 V and the rate falls by a fifth before the linear part takes over.
tran 0.05n $stop
meas tran up_low when v(out)=0.7 rise=1
meas tran up_high when v(out)=0.9 rise=1
meas tran down_high when v(out)=1.0 fall=1 from=$fall_from
meas tran down_low when v(out)=0.8 fall=1 from=$fall_from
let sr_up_v_per_us = 0.2/(up_high - up_low)*1e-6
let sr_down_v_per_us = 0.2/(down_low - down_high)*1e-6
echo "sr_up_v_per_us = $&sr_up_v_per_us"
echo "sr_down_v_per_us = $&sr_down_v_per_us"
.endc
.end
