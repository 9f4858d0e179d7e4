* Mode change, fast to slow and back
.include ../circuits/fujara_hold.spice
.include mode_change_sources.inc

* Periods are counted in fast half periods, four to a half period of the slow mode.
.param slow=0
.param half=50n
.param t0=400n ramp=100n powered=0 edge=0.2n gate=0.3n

.include supplies.inc

* input, clock and mode through their source impedances
* The mode pin takes its own source, which changes with the clock, so the supply file's slow source drives nothing.
Rin vin_source vin 1k
Rclk clk_source clk 100
Rmode mode_source mode 1k

Xdut vdd 0 vin vout vref iref clk mode fujara_hold

.include adc.inc

.tran 0.1n {t_end+10n}
.save v(vdd) v(vout) v(adc) v(adcn) v(clk) v(vin_source) v(mode)

.control
run

* find the supply level
let vdd_level = vecmax(v(vdd))
let vhalf = vdd_level/2
let v99 = 0.99*vdd_level
let band = 8m

* find the two changes
meas tran to_slow when v(mode)=$&vhalf rise=1
meas tran to_fast when v(mode)=$&vhalf fall=1

* hold each ADC sample against the input it took
* Samples 1 to 6 are fast, 7 to 12 slow and 13 to 20 fast again.
let periods = 20
let held_error = vector(periods)
let k = 0
while k < periods
  let count = k + 1
  meas tran rise_time when v(clk)=$&vhalf rise=$&count
  * take the sample just before the ADC switch starts to open
  meas tran open_time when v(adcn)=$&v99 fall=$&count
  let before_open = open_time - 0.1n
  meas tran held find v(adc) at=$&before_open
  meas tran sampled find v(vin_source) at=$&rise_time
  let held_error[k] = abs(held - sampled)
  let mode_now = 0
  if rise_time > to_slow & rise_time < to_fast
    let mode_now = 1
  end
  echo "sample $&count: slow $&mode_now, held $&held V, input $&sampled V"
  let k = k + 1
end

* count the samples after each change until every later one is within the band
let failed = 0
let first = 6
let last = 12
let direction = 0
let samples_to_slow = 0
let samples_to_fast = 0
while direction < 2
  let before = held_error[first - 1]
  let after = held_error[last - 1]
  if before > band
    echo "Error: sample $&first, the last before a change, is $&before V off its input"
    let failed = 1
  end
  if after > band
    echo "Error: sample $&last, the last after a change, is $&after V off its input"
    let failed = 1
  end
  let settled = last
  let k = last - 1
  while k > first
    if held_error[k - 1] < band
      let settled = k
    else
      let k = first
    end
    let k = k - 1
  end
  if direction eq 0
    let samples_to_slow = settled - first
    let first_error_to_slow = held_error[first]
  else
    let samples_to_fast = settled - first
    let first_error_to_fast = held_error[first]
  end
  let first = 12
  let last = 20
  let direction = direction + 1
end

if failed eq 0
  let mode_samples_to_slow = samples_to_slow
  let mode_samples_to_fast = samples_to_fast
  let mode_first_error_to_slow_mv = first_error_to_slow*1e3
  let mode_first_error_to_fast_mv = first_error_to_fast*1e3
  echo "mode_samples_to_slow = $&mode_samples_to_slow"
  echo "mode_samples_to_fast = $&mode_samples_to_fast"
  echo "mode_first_error_to_slow_mv = $&mode_first_error_to_slow_mv"
  echo "mode_first_error_to_fast_mv = $&mode_first_error_to_fast_mv"
end
.endc
.end
