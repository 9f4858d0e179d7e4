* Two-pole loop with a known return ratio
.param a0=1000 p1=1meg p2=50meg

* amplifier with two buffered poles and a 1 kOhm output
Eamp n1 0 0 fb {a0}
R1 n1 n2 1k
C1 n2 0 {1/(6.283185307*1k*p1)}
Ebuf n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 {1/(6.283185307*1k*p2)}
Eout n5 0 n4 0 1
Ro n5 aout 1k

* loop break
Vprobe vout aout dc 0 ac 1
Iprobe 0 vout dc 0 ac 0

* feedback divider, beta = 0.5, loading the output with 20 kOhm
Rtop vout fb 10k
Rbottom fb 0 10k

.include ../../benches/loopgain.inc
.control
ac dec 50 1k 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 1k 1g
let gain = loopgain(ac1.v(vout), ac1.i(vprobe), ac2.v(vout), ac2.i(vprobe))
let magnitude = mag(gain)
let phase = 180/pi*cph(gain)
meas ac ugf when magnitude=1 fall=1
meas ac phase_at_ugf find phase at=$&ugf
let pm = 180 + phase_at_ugf
let dc = magnitude[0]
let dcphase = phase[0]
echo "dc_gain = $&dc"
echo "dc_phase = $&dcphase"
echo "ugf_hz = $&ugf"
echo "pm_deg = $&pm"
.endc
.end
