* Output offset at a DC input
.include ../circuits/fujara_hold.spice

.param slow=0 half={50n*(1+3*slow)} ramp=1n powered=1 edge=0.2n gate=0.3n

.include supplies.inc

* DC input, and a clock that starts in the sample phase
Vin vin_source 0 0.9
Rin vin_source vin 1k
Vclk clk_source 0 pulse(0 {vdd} {half} {edge} {edge} {half-edge} {2*half})
Rclk clk_source clk 100

Xdut vdd 0 vin vout vref iref clk slow fujara_hold

* ADC, closed 3 ns after clk rises and open 2 ns before it falls
.include adc.inc
Vadcn adcn 0 pulse(0 {vdd} {half+edge/2+3n} {gate} {gate} {half-5n-2*gate} {2*half})
Vadcp adcp 0 pulse({vdd} 0 {half+edge/2+3n} {gate} {gate} {half-5n-2*gate} {2*half})

.tran 0.1n {4*half}
.save v(vdd) v(adc) v(adcn) v(vin_source)

.control
run

* compare the second held sample with the input
let v99 = 0.99*v(vdd)[0]
meas tran open_time when v(adcn)=$&v99 fall=2
let before_open = open_time - 0.1n
meas tran held find v(adc) at=$&before_open
meas tran input find v(vin_source) at=$&before_open
let offset_mv = (held - input)*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
