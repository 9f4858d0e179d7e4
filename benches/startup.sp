* Start-up from a supply ramp
.include ../circuits/fujara_hold.spice
.include startup_sources.inc
.include stress_probes.inc

* The supply rises over ramp, 10 ns or 1 us in the sign-off rows, and vin and clk start when it is within 1 %.
.param slow=0 ramp=1u
.param half={50n*(1+3*slow)}
.param t0={0.99*ramp} powered=0 edge=0.2n gate=0.3n

.include supplies.inc

* input and clock through their source impedances
Rin vin_source vin 1k
Rclk clk_source clk 100

Xdut vdd 0 vin vout vref iref clk slow fujara_hold

.include adc.inc

.tran 0.1n {t_end+10n}
.save v(vdd) v(vout) v(adc) v(adcn) v(clk) v(vin_source) v(sampler_stress) v(junction) v(sampler_junction)

.control
run

* find the supply level and the time it is within 1 %
let vdd_level = vecmax(v(vdd))
let vhalf = vdd_level/2
let v99 = 0.99*vdd_level
meas tran supply_on when v(vdd)=$&v99 rise=1

* take the output's peak while the supply ramps, and up to the first hold
meas tran first_rise when v(clk)=$&vhalf rise=1
meas tran vout_peak_ramp max v(vout) from=0 to=$&supply_on
meas tran vout_peak max v(vout) from=0 to=$&first_rise

* take the switches' worst junction forward bias over the whole run, and the sampler's stress from the first hold on
meas tran bootstrap_junction_peak max v(junction)
meas tran sampler_junction_peak max v(sampler_junction)
meas tran sampler_stress_peak max v(sampler_stress) from=$&first_rise

* hold each ADC sample against the input it took
let periods = 12
let band = 8m
let k = 0
let first = 0
let first_open = 0
let first_error = 0
let worst_after = 0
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
  if k eq 0
    let first_sample_error = miss
  end
  echo "sample $&count: held $&held V, input $&sampled V, error $&miss_mv mV, ADC open at $&open_time s"
  if first eq 0
    if miss < band
      let first = count
      let first_open = open_time
    else
      let first_error = miss
    end
  else
    if miss > worst_after
      let worst_after = miss
    end
  end
  let k = k + 1
end

* report the junctions and the stress, which hold whether start-up ends or not
let startup_junction_v = bootstrap_junction_peak
if sampler_junction_peak > startup_junction_v
  let startup_junction_v = sampler_junction_peak
end
let startup_bootstrap_junction_v = bootstrap_junction_peak
let startup_sampler_junction_v = sampler_junction_peak
let startup_sampler_stress_pct = sampler_stress_peak
echo "startup_junction_v = $&startup_junction_v"
echo "startup_bootstrap_junction_v = $&startup_bootstrap_junction_v"
echo "startup_sampler_junction_v = $&startup_sampler_junction_v"
echo "startup_sampler_stress_pct = $&startup_sampler_stress_pct"

* report the first sample within the band
if first eq 0
  echo "Error: no sample of the $&periods came within $&band V of its input"
else
  let startup_ns = (first_open - supply_on)*1e9
  let startup_samples = first
  let vout_peak_ramp_v = vout_peak_ramp
  let vout_peak_v = vout_peak
  let startup_worst_after_mv = worst_after*1e3
  let startup_first_sample_mv = first_sample_error*1e3
  echo "startup_ns = $&startup_ns"
  echo "startup_samples = $&startup_samples"
  echo "vout_peak_ramp_v = $&vout_peak_ramp_v"
  echo "vout_peak_v = $&vout_peak_v"
  echo "startup_worst_after_mv = $&startup_worst_after_mv"
  echo "startup_first_sample_mv = $&startup_first_sample_mv"
end
.endc
.end
