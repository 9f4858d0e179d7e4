* Clock phases in the whole circuit
.include ../circuits/fujara_hold.spice

.param slow=0 half=50n ramp=1n powered=1 edge=0.2n

.include supplies.inc

Vin vin_source 0 0.9
Rin vin_source vin 1k
Vclk clk_source 0 pulse(0 {vdd} {half} {edge} {edge} {half-edge} {2*half})
Rclk clk_source clk 100

Xdut vdd 0 vin vout vref iref clk slow fujara_hold
.include adc.inc
Vadcn adcn 0 0
Vadcp adcp 0 {vdd}

.tran 0.02n {6*half}
.save v(vdd) v(clk) v(xdut.xhold.p1) v(xdut.xhold.p1e) v(xdut.xhold.p2)

.control
run
let vhalf = v(vdd)[0]/2

* time the second full period, each phase edge after its clock edge
meas tran clk_rise when v(clk)=$&vhalf rise=2
meas tran clk_fall when v(clk)=$&vhalf fall=2
meas tran p1e_fall when v(xdut.xhold.p1e)=$&vhalf fall=1 from=$&clk_rise
meas tran p1_fall when v(xdut.xhold.p1)=$&vhalf fall=1 from=$&clk_rise
meas tran p2_rise when v(xdut.xhold.p2)=$&vhalf rise=1 from=$&clk_rise
meas tran p1e_rise when v(xdut.xhold.p1e)=$&vhalf rise=1 from=$&clk_fall
meas tran p2_fall when v(xdut.xhold.p2)=$&vhalf fall=1 from=$&clk_fall
meas tran p1_rise when v(xdut.xhold.p1)=$&vhalf rise=1 from=$&clk_fall

* order the edges
* p1e closes before p2 opens, so the overlap is the one interval where both are high.
let p2_delay_ns = (p2_rise - clk_rise)*1e9
let p1e_lead_ns = (p1_fall - p1e_fall)*1e9
let p1e_overlap_ns = (p2_fall - p1e_rise)*1e9
let gap_p1_p2 = (p2_rise - p1_fall)*1e9
let gap_p2_p1 = (p1_rise - p2_fall)*1e9
let gap_min_ns = gap_p1_p2
let gap_max_ns = gap_p1_p2
if gap_p2_p1 < gap_min_ns
  let gap_min_ns = gap_p2_p1
end
if gap_p2_p1 > gap_max_ns
  let gap_max_ns = gap_p2_p1
end
echo "p2_delay_ns = $&p2_delay_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "p1e_overlap_ns = $&p1e_overlap_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
.endc
.end
