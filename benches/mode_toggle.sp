* Mode toggled mid-hold at the fast clock
.include ../circuits/fujara_hold.spice
.include mode_toggle_sources.inc

* slow rises in the middle of the fourth hold and falls in the middle of the eighth, and the clock stays fast.
.param slow=0
.param half=50n
.param t0=400n ramp=100n powered=0 edge=0.2n gate=0.3n

.include supplies.inc

* input, clock and mode through their source impedances
* The mode pin takes its own source, so the supply file's slow source drives nothing.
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
let periods = 12
let k = 0
let spoiled = 0
let worst = 0
let worst_before = 0
while k < periods
  let count = k + 1
  meas tran rise_time when v(clk)=$&vhalf rise=$&count
  * take the sample just before the ADC switch starts to open
  meas tran open_time when v(adcn)=$&v99 fall=$&count
  let before_open = open_time - 0.1n
  meas tran held find v(adc) at=$&before_open
  meas tran sampled find v(vin_source) at=$&rise_time
  let miss = abs(held - sampled)
  let miss_mv = miss*1e3
  echo "sample $&count: held $&held V, input $&sampled V, error $&miss_mv mV"
  if open_time < to_slow
    if miss > worst_before
      let worst_before = miss
    end
  else
    if miss > band
      let spoiled = spoiled + 1
    end
    if miss > worst
      let worst = miss
    end
  end
  let k = k + 1
end

* report the samples spoiled from the first change on, or fail if the samples before it are already off
if worst_before > band
  echo "Error: a sample before the first change is $&worst_before V off its input"
else
  let toggle_spoiled = spoiled
  let toggle_worst_mv = worst*1e3
  let toggle_before_mv = worst_before*1e3
  echo "toggle_spoiled = $&toggle_spoiled"
  echo "toggle_worst_mv = $&toggle_worst_mv"
  echo "toggle_before_mv = $&toggle_before_mv"
end
.endc
.end
