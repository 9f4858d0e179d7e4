* ADC sampling switch and capacitor
* The ADC's own switch uses lvt devices, because a plain transmission gate has a notch of several kOhm near 0.9 V at ss_cold.
XMadcn vout adcn adc 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMadcp vout adcp adc vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XCadc 0 adc sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
