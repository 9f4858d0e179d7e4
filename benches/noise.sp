* Sampled output noise of the clocked circuit held in each phase
.include ../circuits/fujara_hold.spice

.param slow=0
.param phase=1
.param level=0.9
.param half={50n*(1+3*slow)} edge=0.2n powered=1 ramp=1n

.include supplies.inc
Vhalf half_period 0 {half}

* The clock rests in the held phase for the operating point and runs in the transient that finds the levels.
Vclk clk_source 0 pulse({phase*vdd} {(1-phase)*vdd} {half} {edge} {edge} {half-edge} {2*half})
Rclk clk_source clk 100
Vlevel vin_source 0 dc {level} ac 1
Rin vin_source vin 1k

Xdut vdd 0 vin vout vref iref clk slow aout fujara_hold_open

* divider probe at the amplifier output, a short except in the run that measures beta
Vprobe vout aout dc 0 ac 0

* ADC, closed through the hold
.include adc.inc
Vadcn adcn 0 {phase*vdd}
Vadcp adcp 0 {(1-phase)*vdd}

* Bench-only ties, as in the loop benches, but noiseless
* A 1 GOhm tie on the top plate would put its current noise through Cs and dominate below a few kHz, and the
* clocked circuit has no such path, so every tie and servo resistor carries noisy=0.
.subckt quiet_servo_tie node level
Esense error 0 level node 1
Lhold error held 1e9
Vcurrent held sense 0
Rsense sense 0 1 noisy=0
Fpush 0 node Vcurrent 0
.ends quiet_servo_tie
Bservo servo 0 V={vref_level+10*(v(vout)-v(target))*phase}
Vtarget target 0 {level}
Rtie_top servo xdut.top 1g noisy=0
Vtie_input_gate tie_input_gate 0 0
Rtie_input_gate tie_input_gate xdut.xinput.gate 1g noisy=0
Xservo_input_gate xdut.xinput.gate tie_input_gate quiet_servo_tie
Vtie_input_top tie_input_top 0 0
Rtie_input_top tie_input_top xdut.xinput.top 1g noisy=0
Xservo_input_top xdut.xinput.top tie_input_top quiet_servo_tie
Vtie_flip_gate tie_flip_gate 0 0
Rtie_flip_gate tie_flip_gate xdut.xflip.gate 1g noisy=0
Xservo_flip_gate xdut.xflip.gate tie_flip_gate quiet_servo_tie
Vtie_flip_top tie_flip_top 0 0
Rtie_flip_top tie_flip_top xdut.xflip.top 1g noisy=0
Xservo_flip_top xdut.xflip.top tie_flip_top quiet_servo_tie

* Sensor of the held charge, v(bot) - v(top)/beta; the gain of Etop is set once beta is known.
Esense sensed top_share xdut.bot 0 1
Etop top_share 0 xdut.top 0 -1.25

.control
set sqrnoise
set filetype=ascii
shell rm -f noise_hold.raw noise_sample.raw noise_interval.txt
op
let half = v(half_period)
let stop = 7*half
let read = stop - 2n
let late = 4*half
let mid = v(vdd)/2
set stop_time = "$&stop"
set read_time = "$&read"
set late_time = "$&late"
set half_value = "$&half"
set mid_level = "$&mid"
set failed = 0
set phase_name = hold
set raw_file = noise_hold.raw

* hold phase first, for beta; then the sample phase
foreach phase_value 1 0
  if $phase_value eq 0
    alterparam phase=0
    reset
    set phase_name = sample
    set raw_file = noise_sample.raw
  end

  * run the clock and read the levels at the end of the fourth held phase
  alter vtie_input_gate dc=0
  alter vtie_input_top dc=0
  alter vtie_flip_gate dc=0
  alter vtie_flip_top dc=0
  alter @f.xservo_input_gate.fpush[gain] = 0
  alter @f.xservo_input_top.fpush[gain] = 0
  alter @f.xservo_flip_gate.fpush[gain] = 0
  alter @f.xservo_flip_top.fpush[gain] = 0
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

  * The amplifier's noise is stored when p1e opens and sampled again when the ADC opens, 2 ns before clk falls.
  if $phase_value eq 0
    meas tran p1e_delay trig v(clk) val=$mid_level rise=1 td=$late_time targ v(xdut.p1e) val=$mid_level fall=1 td=$late_time
    let interval = $half_value - 2n - p1e_delay
    set interval_value = "$&interval"
  end

  * hold the levels with the ties and check that the operating point is the clocked one
  alter vtie_input_gate dc=$input_gate_level
  alter vtie_input_top dc=$input_top_level
  alter vtie_flip_gate dc=$flip_gate_level
  alter vtie_flip_top dc=$flip_top_level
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
  echo "$phase_name: vout $&vout_now V against $clocked V clocked, top plate $&top_now V"
  if vout_error > 0.01 | top_error > 0.01 | tie_error > 0.01
    echo "Error: the $phase_name operating point is not the one that the clocked circuit holds"
    set failed = 1
    break
  end

  * measure beta as the divider from vout to the top plate inside the hold loop's band
  if $phase_value eq 1
    alter @vlevel[acmag] = 0
    alter @vprobe[acmag] = 1
    ac dec 10 100k 10meg
    let divider = mag(v(xdut.top)/v(vout))
    meas ac beta_hold find divider at=1meg
    let beta_low = divider[0]
    let beta_high = divider[length(divider)-1]
    echo "beta: $&beta_low at 100 kHz, $&beta_hold at 1 MHz, $&beta_high at 10 MHz"
    set beta_value = "$&beta_hold"
    alter @vprobe[acmag] = 0
    alter @vlevel[acmag] = 1
  end

  * integrate far above every pole; the post script checks the last decade
  if $phase_value eq 1
    noise v(adc) vlevel dec 20 100 1e16 1
  else
    let sensor_gain = -1/$beta_value
    alter @etop[gain] = $&sensor_gain
    noise v(sensed) vlevel dec 20 100 1e16 1
  end
  setplot previous
  write $raw_file
end

if $failed eq 0
  echo "beta = $beta_value"
  let interval_ns = $interval_value*1e9
  echo "interval_ns = $&interval_ns"
  echo "$interval_value" > noise_interval.txt
end
.endc
.end
