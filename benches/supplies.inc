* Supply, reference current, reference voltage and mode
* vref sits at 0.6 V, where the tail at ss_cold and XM2 at fs and 85 C share the headroom.
.param vref_level=0.6
.param iref_level=10u
Vvdd vdd 0 pwl(0 {powered*vdd} {ramp} {vdd})
Iref vdd iref pwl(0 {powered*iref_level} {ramp} {iref_level})
Rref_source vdd iref 20meg $ output resistance of the reference current source
Vref vref_source 0 pwl(0 {powered*vref_level} {ramp} {vref_level})
Rref vref_source vref 1k
Vslow slow_source 0 pwl(0 {powered*slow*vdd} {ramp} {slow*vdd})
Rslow slow_source slow 1k
