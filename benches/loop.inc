* Loop gain of the clocked circuit held in one phase
.include ../circuits/fujara_hold.spice
.include loopgain.inc

.param slow=0
.param half={50n*(1+3*slow)} edge=0.2n powered=1 ramp=1n

.include supplies.inc
Vhalf half_period 0 {half}

* The clock rests in the measured phase for the operating point and runs in the transient that finds the levels.
Vclk clk_source 0 pulse({phase*vdd} {(1-phase)*vdd} {half} {edge} {edge} {half-edge} {2*half})
Rclk clk_source clk 100
Vlevel vin_source 0 0.9
Rin vin_source vin 1k

Xdut vdd 0 vin vout vref iref clk slow aout fujara_hold_open

* loop break at the amplifier output
Vprobe vout aout dc 0 ac 1
Iprobe 0 vout dc 0 ac 0

* ADC, closed through the hold
.include adc.inc
Vadcn adcn 0 {phase*vdd}
Vadcp adcp 0 {(1-phase)*vdd}

* Bench-only ties of 1 GOhm hold the levels that the clocked circuit keeps on nodes with no DC path.
* Junction leakage at 85 C takes up to half the level of a boosted node from its 1 GOhm tie, which the clocked
* circuit never sees in a 50 ns phase. For the operating point of the AC run a servo tie therefore holds each
* boosted node exactly at DC, and acts as 1e6 H there, above 6 TOhm from 1 MHz up. It is off in the transient.
.subckt servo_tie node level
Esense error 0 level node 1
Lhold error held 1e9
Vcurrent held sense 0
Rsense sense 0 1
Fpush 0 node Vcurrent 0
.ends servo_tie
* In the hold the top plate follows a servo that puts vout at its level.
Bservo servo 0 V={vref_level+10*(v(vout)-v(target))*phase}
Vtarget target 0 0.9
Rtie_top servo xdut.top 1g
Vtie_input_gate tie_input_gate 0 0
Rtie_input_gate tie_input_gate xdut.xinput.gate 1g
Xservo_input_gate xdut.xinput.gate tie_input_gate servo_tie
Vtie_input_top tie_input_top 0 0
Rtie_input_top tie_input_top xdut.xinput.top 1g
Xservo_input_top xdut.xinput.top tie_input_top servo_tie
Vtie_flip_gate tie_flip_gate 0 0
Rtie_flip_gate tie_flip_gate xdut.xflip.gate 1g
Xservo_flip_gate xdut.xflip.gate tie_flip_gate servo_tie
Vtie_flip_top tie_flip_top 0 0
Rtie_flip_top tie_flip_top xdut.xflip.top 1g
Xservo_flip_top xdut.xflip.top tie_flip_top servo_tie

.control
* Each analysis opens a new plot, so values that cross analyses are kept in variables.
op
let half = v(half_period)
let stop = 7*half
let read = stop - 2n
set stop_time = "$&stop"
set read_time = "$&read"
set worst_pm = 1000
set worst_ugf = 1e30
set failed = 0

* In the sample phase the output rests at vref, so there the level is that of the input alone.
foreach level 0.5 0.8 1.3
  alter vlevel dc=$level
  alter vtarget dc=$level
  alter vtie_input_gate dc=0
  alter vtie_input_top dc=0
  alter vtie_flip_gate dc=0
  alter vtie_flip_top dc=0

  alter @f.xservo_input_gate.fpush[gain] = 0
  alter @f.xservo_input_top.fpush[gain] = 0
  alter @f.xservo_flip_gate.fpush[gain] = 0
  alter @f.xservo_flip_top.fpush[gain] = 0

  * run the clock for three periods and read the levels at the end of the fourth measured phase
  tran 0.1n $stop_time
  meas tran input_gate find v(xdut.xinput.gate) at=$read_time
  meas tran input_top find v(xdut.xinput.top) at=$read_time
  meas tran flip_gate find v(xdut.xflip.gate) at=$read_time
  meas tran flip_top find v(xdut.xflip.top) at=$read_time
  meas tran clocked_vout find v(vout) at=$read_time
  set clocked = "$&clocked_vout"
  set input_gate_level = "$&input_gate"
  set input_top_level = "$&input_top"
  set flip_gate_level = "$&flip_gate"
  set flip_top_level = "$&flip_top"
  alter vtie_input_gate dc=$&input_gate
  alter vtie_input_top dc=$&input_top
  alter vtie_flip_gate dc=$&flip_gate
  alter vtie_flip_top dc=$&flip_top

  * check that the operating point is the clocked one
  alter @f.xservo_input_gate.fpush[gain] = 1000
  alter @f.xservo_input_top.fpush[gain] = 1000
  alter @f.xservo_flip_gate.fpush[gain] = 1000
  alter @f.xservo_flip_top.fpush[gain] = 1000
  op
  let vout_now = v(vout)
  let top_now = v(xdut.top)
  let vout_error = abs(vout_now - $clocked)
  let top_error = abs(top_now - v(vref))
  let tie_error = abs(v(xdut.xinput.gate) - $input_gate_level) + abs(v(xdut.xinput.top) - $input_top_level)
  let tie_error = tie_error + abs(v(xdut.xflip.gate) - $flip_gate_level) + abs(v(xdut.xflip.top) - $flip_top_level)
  echo "level $level: vout $&vout_now V against $clocked V clocked, top plate $&top_now V"
  if vout_error > 0.01 | top_error > 0.01 | tie_error > 0.01
    echo "Error: the operating point at level $level is not the one that the clocked circuit holds"
    set failed = 1
  end

  * inject voltage, then current, at the amplifier output
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 40 1k 2g
  set voltage_plot = $curplot
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 1k 2g
  let gain = loopgain({$voltage_plot}.v(vout), {$voltage_plot}.i(vprobe), v(vout), i(vprobe))
  let magnitude = mag(gain)
  let angle = 180/pi*cph(gain)
  meas ac crossing when magnitude=1 fall=1
  meas ac phase_at_crossing find angle at=$&crossing
  let margin = 180 + phase_at_crossing
  let crossing_mhz = crossing/1e6
  echo "level $level: margin $&margin deg at $&crossing_mhz MHz"
  if margin < $worst_pm
    set worst_pm = "$&margin"
  end
  if crossing_mhz < $worst_ugf
    set worst_ugf = "$&crossing_mhz"
  end
end

if $failed eq 0
  echo "pm_deg = $worst_pm"
  echo "ugf_mhz = $worst_ugf"
end
.endc
