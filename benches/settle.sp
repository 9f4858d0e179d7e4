* Settling, held error, supply current, switch stress and junction bias
.include ../circuits/fujara_hold.spice
.include settle_sources.inc
.include stress_probes.inc

.param slow=0
.param half={50n*(1+3*slow)}
.param t0=400n ramp=100n powered=0 vin_on=150n edge=0.2n gate=0.3n

.include supplies.inc

* input and clock through their source impedances
Rin vin_source vin 1k
Rclk clk_source clk 100

Xdut vdd 0 vin vout vref iref clk slow fujara_hold

.include adc.inc

.tran 0.1n {t_end+10n}
.save v(vdd) v(vout) v(adc) v(adcn) v(clk) v(vin_source) v(stress) v(sampler_stress) v(junction) i(vvdd)

.control
run

* find the supply level and the time it is within 1 %
meas tran vdd_level find v(vdd) at=350n
let vhalf = vdd_level/2
let v99 = 0.99*vdd_level
meas tran supply_on when v(vdd)=$&v99 rise=1

* hold each ADC sample against the input it took
let k = 0
let error = 0
let settle_up = 0
let settle_down = 0
while k < 13
  let count = k + 1
  meas tran rise_time when v(clk)=$&vhalf rise=$&count
  * take the sample just before the ADC switch starts to open
  meas tran open_time when v(adcn)=$&v99 fall=$&count
  let before_open = open_time - 0.1n
  meas tran held find v(adc) at=$&before_open
  meas tran sampled find v(vin_source) at=$&rise_time
  if k >= 1
    let miss = abs(held - sampled)
    if miss > error
      let error = miss
    end
  end

  * time the two stretched holds
  if k eq 3 | k eq 6
    let final_time = open_time - 1n
    meas tran final find v(vout) at=$&final_time
    let deviation = abs(v(vout) - final)
    * band of 0.1 % of the final value, at most 0.8 mV
    let band = 1e-3*abs(final)
    if band > 0.8m
      let band = 0.8m
    end
    meas tran exit_time when deviation=$&band cross=last from=$&rise_time to=$&final_time
    if k eq 3
      let settle_up = exit_time - rise_time
    else
      let settle_down = exit_time - rise_time
    end
  end
  let k = k + 1
end

* average the supply over the last two periods
meas tran idd_from when v(clk)=$&vhalf fall=11
meas tran idd_to when v(clk)=$&vhalf fall=13
meas tran idd_mean avg i(vvdd) from=$&idd_from to=$&idd_to

* take the worst switch stress from the supply on
meas tran stress_end when v(clk)=$&vhalf fall=13
meas tran stress_peak max v(stress) from=$&supply_on to=$&stress_end
meas tran sampler_stress_peak max v(sampler_stress) from=$&supply_on to=$&stress_end

* take the worst junction forward bias over the whole run, supply ramp included
meas tran junction_peak max v(junction)

let settle_up_ns = settle_up*1e9
let settle_down_ns = settle_down*1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end
let error_mv = error*1e3
let idd_ma = -idd_mean*1e3
let stress_pct = stress_peak
let sampler_stress_pct = sampler_stress_peak
let bootstrap_power_up_v = junction_peak
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settle_ns = $&settle_ns"
echo "error_mv = $&error_mv"
echo "idd_ma = $&idd_ma"
echo "stress_pct = $&stress_pct"
echo "sampler_stress_pct = $&sampler_stress_pct"
echo "bootstrap_power_up_v = $&bootstrap_power_up_v"
.endc
.end
