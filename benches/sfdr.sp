* Coherent sine for SFDR, fast mode
.include ../circuits/fujara_hold.spice

.param slow=0 half=50n t0=400n ramp=100n powered=0 vin_on=150n edge=0.2n gate=0.3n
.param frequency={31/(64*2*half)} lead=8 samples=64

.include supplies.inc

* input sine of 0.8 Vpp around 0.9 V, switched on after the supply
Vmid middle 0 pwl(0 0 {vin_on} 0 {vin_on+ramp} 0.9)
Vsine vin_source middle sin(0 0.4 {frequency} {t0})
Rin vin_source vin 1k

* clock, high in hold
Vclk clk_source 0 pulse(0 {vdd} {t0+half} {edge} {edge} {half-edge} {2*half})
Rclk clk_source clk 100

Xdut vdd 0 vin vout vref iref clk slow fujara_hold

* ADC, closed 3 ns after clk rises and open 2 ns before it falls
.include adc.inc
Vadcn adcn 0 pulse(0 {vdd} {t0+half+edge/2+3n} {gate} {gate} {half-5n-2*gate} {2*half})
Vadcp adcp 0 pulse({vdd} 0 {t0+half+edge/2+3n} {gate} {gate} {half-5n-2*gate} {2*half})
Vcount sample_count 0 {samples}
Vlead lead_count 0 {lead}

.tran 0.1n {t0+(lead+samples)*2*half+10n}
.save v(vdd) v(adc) v(adcn) v(sample_count) v(lead_count)

.control
run
shell rm -f samples.txt

* write the ADC's sample at each opening after the lead-in
meas tran vdd_level find v(vdd) at=350n
let v99 = 0.99*vdd_level
let lead = v(lead_count)[0]
let last = lead + v(sample_count)[0]
let k = lead
while k < last
  let count = k + 1
  * take the sample just before the ADC switch starts to open
  meas tran open_time when v(adcn)=$&v99 fall=$&count
  let before_open = open_time - 0.1n
  meas tran held find v(adc) at=$&before_open
  echo $&held >> samples.txt
  let k = k + 1
end
.endc
.end
