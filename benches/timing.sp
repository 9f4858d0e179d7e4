* Clock phases and ADC window for the timing diagram
.include ../circuits/fujara_hold.spice

.param slow=0 half={50n*(1+3*slow)} ramp=1n powered=1 edge=0.2n gate=0.3n

.include supplies.inc

Vin vin_source 0 0.9
Rin vin_source vin 1k
Vclk clk_source 0 pulse(0 {vdd} {half} {edge} {edge} {half-edge} {2*half})
Rclk clk_source clk 100

Xdut vdd 0 vin vout vref iref clk slow fujara_hold
.include adc.inc

* ADC switch, closed 3 ns after clk rises and open 2 ns before it falls
Vadcn adcn 0 pulse(0 {vdd} {half+edge/2+3n} {gate} {gate} {half-5n-2*gate} {2*half})
Vadcp adcp 0 pulse({vdd} 0 {half+edge/2+3n} {gate} {gate} {half-5n-2*gate} {2*half})

.tran 0.02n {6*half+5n}
.save v(vdd) v(clk) v(adcn) v(xdut.xhold.p1) v(xdut.xhold.p1e) v(xdut.xhold.p2)

.control
run
let vhalf = v(vdd)[0]/2

* write the waveforms into the run folder for the plot
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(clk) v(xdut.xhold.p1) v(xdut.xhold.p1e) v(xdut.xhold.p2) v(adcn)

* time the ADC window against the phases of the third period
meas tran clk_rise when v(clk)=$&vhalf rise=3
meas tran clk_fall when v(clk)=$&vhalf fall=3
meas tran p2_rise when v(xdut.xhold.p2)=$&vhalf rise=1 from=$&clk_rise
meas tran adc_close when v(adcn)=$&vhalf rise=1 from=$&clk_rise
meas tran adc_open when v(adcn)=$&vhalf fall=1 from=$&clk_rise
meas tran p1e_rise when v(xdut.xhold.p1e)=$&vhalf rise=1 from=$&clk_fall
let adc_after_p2_ns = (adc_close - p2_rise)*1e9
let adc_before_p1e_ns = (p1e_rise - adc_open)*1e9
echo "adc_after_p2_ns = $&adc_after_p2_ns"
echo "adc_before_p1e_ns = $&adc_before_p1e_ns"
.endc
.end
