Tail headroom at ss_cold
========================

With the pair at W = 24 um and L = 1.5 um, its source-gate voltage at ss_cold was 0.89 V, which left 0.18 V for the tail
source at 1.62 V. Widening the pair to 32 um puts its source at 1.41 V, for 0.21 V of headroom.
