* Pin currents beyond the rails with the supply on
.include ../circuits/fujara_hold.spice

* Each pin is driven straight from its source, so the source current is the pin current.
* clk_level holds the clock low (sample, input switch closed) or high (hold).
.param slow=0 clk_level=0
.param vref_level=0.6 iref_level=10u
Vvdd vdd 0 {vdd}
Iref vdd iref {iref_level}
Vref vref 0 {vref_level}
Vslow slow 0 {slow*vdd}
Vin vin 0 0.9
Vclk clk 0 {clk_level*vdd}

Xdut vdd 0 vin vout vref iref clk slow fujara_hold

.include adc.inc
Vadcn adcn 0 0
Vadcp adcp 0 {vdd}

.control
op
let vdd_level = v(vdd)
let top_level = vdd_level + 0.8
set vdd_value = "$&vdd_level"
set top_value = "$&top_level"

* sweep each pin from 0.8 V below vss to 0.8 V above vdd, the others at their levels
* Each current is read 0.3, 0.5 and 0.7 V beyond either rail, in uA, and named after that distance in mV.
dc vin -0.8 $top_value 0.01
let into = -i(vin)
foreach over 300 500 700
  let at_top = $vdd_value + $over/1000
  let at_bottom = -$over/1000
  meas dc into_top find into at=$&at_top
  meas dc into_bottom find into at=$&at_bottom
  let above_ua = into_top*1e6
  let below_ua = into_bottom*1e6
  echo "vin_above_ua_$over = $&above_ua"
  echo "vin_below_ua_$over = $&below_ua"
end

dc vclk -0.8 $top_value 0.01
let into = -i(vclk)
foreach over 300 500 700
  let at_top = $vdd_value + $over/1000
  let at_bottom = -$over/1000
  meas dc into_top find into at=$&at_top
  meas dc into_bottom find into at=$&at_bottom
  let above_ua = into_top*1e6
  let below_ua = into_bottom*1e6
  echo "clk_above_ua_$over = $&above_ua"
  echo "clk_below_ua_$over = $&below_ua"
end

dc vslow -0.8 $top_value 0.01
let into = -i(vslow)
foreach over 300 500 700
  let at_top = $vdd_value + $over/1000
  let at_bottom = -$over/1000
  meas dc into_top find into at=$&at_top
  meas dc into_bottom find into at=$&at_bottom
  let above_ua = into_top*1e6
  let below_ua = into_bottom*1e6
  echo "slow_above_ua_$over = $&above_ua"
  echo "slow_below_ua_$over = $&below_ua"
end

dc vref -0.8 $top_value 0.01
let into = -i(vref)
foreach over 300 500 700
  let at_top = $vdd_value + $over/1000
  let at_bottom = -$over/1000
  meas dc into_top find into at=$&at_top
  meas dc into_bottom find into at=$&at_bottom
  let above_ua = into_top*1e6
  let below_ua = into_bottom*1e6
  echo "vref_above_ua_$over = $&above_ua"
  echo "vref_below_ua_$over = $&below_ua"
end
.endc
.end
