* Block runs of the amplifier core for the model
.include ../circuits/fh_sampler.spice
.include ../circuits/fh_core.spice

.param slow=0 powered=1 ramp=1n

.include supplies.inc

* Open loop with the hold load, its output held at a level by a DC servo
* The servo acts through 1 GOhm, not through the gain bench's inductor, because an inductor of 1e9 H leaves the AC
* matrix so ill-conditioned above 100 kHz that GBW moved by 2 % with the tolerance.
Xopen vdd 0 iref slow vref inn out fh_core
XCload 0 out sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
Vtarget target 0 0.9
Eservo servo vref_source out target 10
Rservo servo inn 1g
Cinject inn stimulus 1
Vstimulus stimulus 0 dc 0 ac 1

* Hold-phase feedback network on a second core, its output driven
* The top plate has no DC path in the hold, so a 1 GOhm tie to vref sets its level.
Iref_divider vdd iref_divider 10u
Rref_divider vdd iref_divider 20meg
Xdivider vdd 0 iref_divider slow vref top_divider out_divider fh_core
* The sampler's p-well sits on vss here, about 80 mV below body_low in the IP, which moves no capacitance that counts.
Xsampler vdd 0 out_divider top_divider out_divider 0 vdd 0 fh_sampler
Cw_top top_divider 0 8f $ the top level's wire load on the top plate
Rtie_divider top_divider vref 1g
Vdrive out_divider 0 dc 0.9 ac 1

* The closed hold loop on a third core, with the hold load, driven at its non-inverting input
* Its -3 dB bandwidth is the rate of the model's one-pole hold. Ties of 1 GOhm from the top plate to vref and to
* the output set the levels at DC, where the capacitors leave no path, and put the output at vref, where the hold
* starts; above 1 kHz the sampling capacitor alone closes the loop.
Iref_closed vdd iref_closed 10u
Rref_closed vdd iref_closed 20meg
Xclosed vdd 0 iref_closed slow vref_closed top_closed out_closed fh_core
Xsampler_closed vdd 0 out_closed top_closed out_closed 0 vdd 0 fh_sampler
XCload_closed 0 out_closed sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2
Cw_top_closed top_closed 0 8f $ the top level's wire load on the top plate
Rtie_closed top_closed vref 1g
Rfeedback_closed out_closed top_closed 1g
Vclosed vref_closed vref dc 0 ac 1

.control
* Each analysis opens a new plot, so values that cross analyses are kept in variables.
op
let level = v(out)
echo "open-loop output $&level V"
if abs(level - v(target)) > 0.01
  echo "Error: the servo did not put the open-loop output at its level"
end
let vref_op = v(vref)
set vref_op = "$&vref_op"

* take the offset with the output at vref, where it rests in the sample phase
alter vtarget dc=$vref_op
op
let offset_mv = (v(inn) - v(vref))*1e3
set offset_mv = "$&offset_mv"
alter vtarget dc=0.9

* read the DC gain, the mid-band gain-bandwidth product, the feedback factor and the closed hold loop's bandwidth
ac dec 20 1 1g
meas ac gain_low find vm(out) at=1
meas ac gain_mid find vm(out) at=1meg
meas ac divided find vm(top_divider) at=1meg
meas ac closed_mid find vm(out_closed) at=1meg
let closed_corner = closed_mid/sqrt(2)
meas ac bw_closed when vm(out_closed)=closed_corner fall=last
let bw_closed_mhz = bw_closed*1e-6
set bw_closed_mhz = "$&bw_closed_mhz"
let a0_db = db(gain_low)
set a0_db = "$&a0_db"
set gbw_mhz = "$&gain_mid"
set beta = "$&divided"

echo "a0_db = $a0_db"
echo "gbw_mhz = $gbw_mhz"
echo "beta = $beta"
echo "bw_closed_mhz = $bw_closed_mhz"
echo "offset_mv = $offset_mv"
.endc
.end
