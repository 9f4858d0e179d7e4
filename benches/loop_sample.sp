* Sample-phase loop gain
.param phase=0
.include loop.inc
.end
