* Hold-phase loop gain
.param phase=1
.include loop.inc
.end
