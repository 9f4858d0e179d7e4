* Open-loop gain of the amplifier core
.include ../circuits/fh_core.spice

.param slow=0 vout=0.9 powered=1 ramp=1n

.include supplies.inc

Xcore vdd 0 iref slow vref inn out fh_core

* hold-phase load
XCload 0 out sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2

* A DC servo puts the output at its level, and the inductor lets it act only at DC.
Vtarget target 0 {vout}
Eservo servo vref_source out target 10
Lservo servo inn 1e9
Cinject inn stimulus 1
Vstimulus stimulus 0 dc 0 ac 1

.control
op
let level = v(out)
let target_level = v(target)
echo "output $&level V"
if abs(level - target_level) > 0.01
  echo "Error: the servo did not put the output at its level"
end
ac dec 10 0.1 10k
meas ac gain_low find vm(out) at=1
let gain_db = db(gain_low)
echo "gain_db = $&gain_db"
.endc
.end
