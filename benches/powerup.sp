* Power-up with the input and clock already present
.include ../circuits/fujara_hold.spice
.include powerup_sources.inc
.include stress_probes.inc

* vin steps to 1.3 V at 20 ns and clk runs from the start, and vdd stays at 0 V for two fast periods before it ramps.
* The input switch's p-well must stay within half its sidewall potential of vdd (0.22 V at 85 C), because ngspice 45
* cannot cross the kit's well diode's sidewall charge step there. A vin already present at the operating point
* leaves the p-well at 0.46 V at ss_cold, and a 1 us ramp lets it follow vin above vdd, so the supply ramps in 10 ns.
.param slow=0
.param half={50n*(1+3*slow)}
.param t0=0 delay=200n ramp=10n vin_start=20n vin_level=1.3 edge=0.2n gate=0.3n

* supply, reference current, reference voltage and mode, all after the delay
.param vref_level=0.6
.param iref_level=10u
Vvdd vdd 0 pwl(0 0 {delay} 0 {delay+ramp} {vdd})
Iref vdd iref pwl(0 0 {delay} 0 {delay+ramp} {iref_level})
Rref_source vdd iref 20meg $ output resistance of the reference current source
Vref vref_source 0 pwl(0 0 {delay} 0 {delay+ramp} {vref_level})
Rref vref_source vref 1k
Vslow slow_source 0 pwl(0 0 {delay} 0 {delay+ramp} {slow*vdd})
Rslow slow_source slow 1k

* input and clock through their source impedances
Vin vin_source 0 pwl(0 0 {vin_start} 0 {vin_start+2n} {vin_level})
Rin vin_source vin 1k
Rclk clk_source clk 100

* The IP's own supply current is read apart from the bench's ADC and reference source.
Vidd vdd vdd_ip 0
Xdut vdd_ip 0 vin vout vref iref clk slow fujara_hold

.include adc.inc

.tran 0.1n {t_end+10n}
.save v(vdd) v(vout) v(adc) v(adcn) v(clk) v(clk_source) v(vin) v(vin_source) v(stress) v(sampler_stress) v(junction)
+ i(vidd)

.control
run

* find the supply level and the time it is within 1 %
let vdd_level = vecmax(v(vdd))
let vhalf = vdd_level/2
let v99 = 0.99*vdd_level
meas tran supply_on when v(vdd)=$&v99 rise=1

* take the current out of the IP into the supply, and the currents into the clk and vin pins
let vdd_back = -i(vidd)
let clk_in = (v(clk_source) - v(clk))/100
let vin_in = (v(vin_source) - v(vin))/1k
meas tran vdd_back_peak max vdd_back

* read the pin currents late in each half period, where the edges' charging currents have died away
let periods = 20
meas tran first_rise when v(clk_source)=$&vhalf rise=1
meas tran second_rise when v(clk_source)=$&vhalf rise=2
let half_period = (second_rise - first_rise)/2
let clk_settled = 0
let vin_settled = 0
let back_settled = 0
let k = 1
while k < 2*periods
  let from_time = (k + 0.7)*half_period
  let to_time = (k + 0.95)*half_period
  meas tran clk_mean avg clk_in from=$&from_time to=$&to_time
  meas tran vin_mean avg vin_in from=$&from_time to=$&to_time
  meas tran back_mean avg vdd_back from=$&from_time to=$&to_time
  if abs(clk_mean) > clk_settled
    let clk_settled = abs(clk_mean)
  end
  if abs(vin_mean) > vin_settled
    let vin_settled = abs(vin_mean)
  end
  if back_mean > back_settled
    let back_settled = back_mean
  end
  let k = k + 1
end

* take the switch stress from the supply on, and the junction bias over the whole run
meas tran stress_peak max v(stress) from=$&supply_on
meas tran sampler_stress_peak max v(sampler_stress) from=$&supply_on
meas tran junction_peak max v(junction)

* hold each ADC sample after the supply is on against the input
let band = 8m
let count = 0
let first = 0
let first_error = 0
let worst_after = 0
let k = 0
while k < periods
  let edge_count = k + 1
  * take the sample just before the ADC switch starts to open
  meas tran open_time when v(adcn)=$&v99 fall=$&edge_count
  if open_time > supply_on
    let count = count + 1
    let before_open = open_time - 0.1n
    meas tran held find v(adc) at=$&before_open
    meas tran sampled find v(vin_source) at=$&before_open
    let miss = abs(held - sampled)
    echo "sample $&count: held $&held V, ADC open at $&open_time s"
    if first eq 0
      if count eq 1
        let first_error = miss
      end
      if miss < band
        let first = count
      end
    else
      if miss > worst_after
        let worst_after = miss
      end
    end
  end
  let k = k + 1
end

* report the figures, or fail without them
if first eq 0
  echo "Error: no sample of the $&count after the supply came within $&band V of the input"
else
  let powerup_samples = first
  let powerup_first_error_mv = first_error*1e3
  let powerup_worst_after_mv = worst_after*1e3
  let powerup_stress_pct = stress_peak
  let powerup_sampler_stress_pct = sampler_stress_peak
  let powerup_junction_v = junction_peak
  let vdd_back_ma = vdd_back_peak*1e3
  let vdd_back_settled_ma = back_settled*1e3
  let clk_settled_ua = clk_settled*1e6
  let vin_settled_ua = vin_settled*1e6
  echo "powerup_samples = $&powerup_samples"
  echo "powerup_first_error_mv = $&powerup_first_error_mv"
  echo "powerup_worst_after_mv = $&powerup_worst_after_mv"
  echo "powerup_stress_pct = $&powerup_stress_pct"
  echo "powerup_sampler_stress_pct = $&powerup_sampler_stress_pct"
  echo "powerup_junction_v = $&powerup_junction_v"
  echo "vdd_back_ma = $&vdd_back_ma"
  echo "vdd_back_settled_ma = $&vdd_back_settled_ma"
  echo "clk_settled_ua = $&clk_settled_ua"
  echo "vin_settled_ua = $&vin_settled_ua"
end
.endc
.end
