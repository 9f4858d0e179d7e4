* Recovery and stress after inputs at the rails
.include ../circuits/fujara_hold.spice
.include overrange_sources.inc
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
.save v(vdd) v(vout) v(adc) v(adcn) v(clk) v(vin_source) v(stress) v(sampler_stress)

.control
run

* find the supply level and the time it is within 1 %
meas tran vdd_level find v(vdd) at=350n
let vhalf = vdd_level/2
let v99 = 0.99*vdd_level
meas tran supply_on when v(vdd)=$&v99 rise=1

* hold the first sample after each rail sample against its input
* Periods 3 and 7 sample vss and vdd, so periods 4 and 8 are the first in range again.
let k = 0
let after_vss = 0
let after_vdd = 0
while k < 2
  let count = 5 + 4*k
  meas tran rise_time when v(clk)=$&vhalf rise=$&count
  * take the sample just before the ADC switch starts to open
  meas tran open_time when v(adcn)=$&v99 fall=$&count
  let before_open = open_time - 0.1n
  meas tran held find v(adc) at=$&before_open
  meas tran sampled find v(vin_source) at=$&rise_time
  if k eq 0
    let after_vss = abs(held - sampled)
  else
    let after_vdd = abs(held - sampled)
  end
  let k = k + 1
end

* take the worst stress from the supply on
meas tran stress_end when v(clk)=$&vhalf fall=11
meas tran stress_peak max v(stress) from=$&supply_on to=$&stress_end
meas tran sampler_stress_peak max v(sampler_stress) from=$&supply_on to=$&stress_end

let recovery_after_vss_mv = after_vss*1e3
let recovery_after_vdd_mv = after_vdd*1e3
let recovery_mv = recovery_after_vss_mv
if recovery_after_vdd_mv > recovery_mv
  let recovery_mv = recovery_after_vdd_mv
end
let stress_pct = stress_peak
let sampler_stress_pct = sampler_stress_peak
echo "recovery_after_vss_mv = $&recovery_after_vss_mv"
echo "recovery_after_vdd_mv = $&recovery_after_vdd_mv"
echo "recovery_mv = $&recovery_mv"
echo "stress_pct = $&stress_pct"
echo "sampler_stress_pct = $&sampler_stress_pct"
.endc
.end
