* Loop gain by double injection
* Vprobe has its positive end on the loaded side and its negative end on the driving side, and Iprobe pushes into the
* loaded side. vv and iv are v(loaded side) and i(vprobe) with the voltage injected, vi and ii the same with the current.
.control
define loopgain(vv, iv, vi, ii) -1/(1-1/(2*(iv*vi-vv*ii)+vv+ii))
.endc
