# fh_core layout

# Start from an empty cell
# A failed run leaves no GDS behind, so sign-off cannot read a stale one.
set out_dir build/layout
file mkdir $out_dir
file delete -force $out_dir/fh_core.gds
load fh_core -force
units internal
snap internal

# Convert micrometres to internal units

proc i {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Draw a via of one or two cuts in a row along dir (h or v)
# Each entry: cut layer, lower and upper metal, cut pitch, the contact's side, and the metal enclosures across and
# along the row, which meet the wider enclosure rule on the ends.
array set via_rules {
    1 {via1 m1 m2 0.32 0.26 {0.0 0.05} {0.0 0.05}}
    2 {via2 m2 m3 0.40 0.28 {0.0 0.05} {0.05 0.025}}
    3 {via3 m3 m4 0.40 0.32 {0.05 0.0} {0.005 0.005}}
}

proc via {level x y {dir v} {cuts 2}} {
    lassign $::via_rules($level) cut lower upper pitch side lower_enclosure upper_enclosure
    set half_across [expr {$side / 2.0}]
    set half_along [expr {$side / 2.0 + ($cuts - 1) * $pitch / 2.0}]
    foreach layer [list $lower $upper] enclosure [list $lower_enclosure $upper_enclosure] {
        lassign $enclosure across along
        set a [expr {$half_across + $across}]
        set b [expr {$half_along + $along}]
        if {$dir eq "v"} {
            rect $layer [expr {$x - $a}] [expr {$y - $b}] [expr {$x + $a}] [expr {$y + $b}]
        } else {
            rect $layer [expr {$x - $b}] [expr {$y - $a}] [expr {$x + $b}] [expr {$y + $a}]
        }
    }
    if {$dir eq "v"} {
        rect $cut [expr {$x - $half_across}] [expr {$y - $half_along}] [expr {$x + $half_across}] [expr {$y + $half_along}]
    } else {
        rect $cut [expr {$x - $half_along}] [expr {$y - $half_across}] [expr {$x + $half_along}] [expr {$y + $half_across}]
    }
}

# Stack vias from metal1 up to metal3 or metal4
proc stack {x y top {dir v} {cuts 2}} {
    for {set level 1} {$level < $top} {incr level} {
        via $level $x $y $dir $cuts
    }
}

# Draw one side of a tap ring on its centre line, with li and metal1 along it
# The contacts stop short of the ends so that two sides can meet at a corner.
proc ring_side {kind a1 b1 a2 b2} {
    if {$kind eq "p"} {
        set tap psd
        set cut psc
    } else {
        set tap nsd
        set cut nsc
    }
    set horizontal [expr {$b1 == $b2}]
    foreach {layer half inset} [list $tap 0.205 0 li 0.205 0 m1 0.205 0 $cut 0.085 0.505 mcon 0.085 0.505] {
        if {$horizontal} {
            rect $layer [expr {$a1 - 0.205 + $inset}] [expr {$b1 - $half}] [expr {$a2 + 0.205 - $inset}] [expr {$b1 + $half}]
        } else {
            rect $layer [expr {$a1 - $half}] [expr {$b1 - 0.205 + $inset}] [expr {$a1 + $half}] [expr {$b2 + 0.205 - $inset}]
        }
    }
}

proc ring {kind x1 y1 x2 y2 {sides {bottom top left right}}} {
    foreach side $sides {
        switch $side {
            bottom {ring_side $kind $x1 $y1 $x2 $y1}
            top {ring_side $kind $x1 $y2 $x2 $y2}
            left {ring_side $kind $x1 $y1 $x1 $y2}
            right {ring_side $kind $x2 $y1 $x2 $y2}
        }
    }
}

proc label_at {name layer x y} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}

# Place a cell from the kit's generator with its origin at x y
proc place {name model x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$parameters
    select cell $name
    set definition [instance list celldef $name]
    delete
    getcell $definition child 0 0 parent [i $x] [i $y]
    identify $name
    select clear
}

# Place a transistor by the centre of its channel
# A device with its gate contacts on one side only is off centre in its cell by half a contact row.
proc device {name model w l nf cx cy args} {
    set pmos [string match *pfet* $model]
    set gate_gap [expr {$pmos ? 0.32 : 0.275}]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    array set options {topc 1 botc 1}
    array set options $args
    set y $cy
    if {!$options(botc)} {
        set y [expr {$cy + $shift}]
    } elseif {!$options(topc)} {
        set y [expr {$cy - $shift}]
    }
    place $name $model $cx $y [concat [list w $w l $l nf $nf guard 0] $args]
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {
        set pitch 0.48
    }
    set ::devices($name) [list $cx $cy $w $l $nf $pitch $gate_gap]
}

# Locate source or drain column k, from 0 at the left
proc col {name k} {
    lassign $::devices($name) cx cy w l nf pitch
    return [expr {$cx + ($k - $nf / 2.0) * $pitch}]
}

# Locate gate j, from 0 at the left
proc gx {name j} {
    lassign $::devices($name) cx cy w l nf pitch
    return [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
}

# Locate the top (1) or bottom (-1) gate contact
proc pady {name side} {
    lassign $::devices($name) cx cy w l nf pitch gate_gap
    return [expr {$cy + $side * ($w / 2.0 + $gate_gap)}]
}

# Locate the top (1) or bottom (-1) end of the channel
proc edge {name side} {
    lassign $::devices($name) cx cy w
    return [expr {$cy + $side * $w / 2.0}]
}

proc pad_half {name} {
    lassign $::devices($name) cx cy w l
    return [expr {$l >= 0.33 ? ($l - 0.04) / 2.0 : 0.145}]
}

# Join gate contacts first to last with a metal1 bar
proc gate_bar {name side first last {other ""}} {
    if {$other eq ""} {
        set other $name
    }
    set y [pady $name $side]
    rect m1 [expr {[gx $name $first] - [pad_half $name]}] [expr {$y - 0.115}] \
        [expr {[gx $other $last] + [pad_half $other]}] [expr {$y + 0.115}]
}

# Join a column to the gate bar on the same side
proc col_to_bar {name k side} {
    lassign $::devices($name) cx cy w l nf
    set x [col $name $k]
    set y1 [expr {$cy + $side * ($w / 2.0 - 0.1)}]
    set y2 [pady $name $side]
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    set x_gate [gx $name [expr {$k < $nf ? $k : $k - 1}]]
    rect m1 [expr {$x - 0.115}] [expr {$y2 - 0.115}] $x_gate [expr {$y2 + 0.115}]
}

# Run a column's metal1 out of the channel's end on side to y
proc col_out {name k side y} {
    set x [col $name $k]
    rect m1 [expr {$x - 0.115}] [expr {[edge $name $side] - $side * 0.3}] [expr {$x + 0.115}] $y
}

# Widen an unused gate contact to the metal1 minimum area
proc pad_fill {name side} {
    set x [gx $name 0]
    set y [pady $name $side]
    rect m1 [expr {$x - 0.145}] [expr {$y - $side * 0.115}] [expr {$x + 0.145}] [expr {$y + $side * 0.185}]
}

# Tie a one-finger dummy's gate and both columns together on side, and on to x_rail or y_rail
proc tie_dummy {name side {x_rail ""} {y_rail ""}} {
    lassign $::devices($name) cx cy w
    set y_pad [pady $name $side]
    set y_col [expr {$cy + $side * ($w / 2.0 - 0.2)}]
    set left [expr {[col $name 0] - 0.115}]
    set right [expr {[col $name 1] + 0.115}]
    set y_edge [expr {$y_pad + $side * 0.115}]
    rect m1 $left $y_col $right $y_edge
    if {$x_rail ne ""} {
        rect m1 [expr {min($left, $x_rail - 0.205)}] $y_col [expr {max($right, $x_rail + 0.205)}] $y_edge
    }
    if {$y_rail ne ""} {
        rect m1 $left $y_col $right $y_rail
    }
}

# Set the floorplan

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

set y_nmos 5.0
set y_pair_low 17.6
set y_pair_high 29.8
set y_pmos 52.5

set x_left 1.0
set x_pair [expr {$x_left + 8.315}]
set x_inv 21.8
set y_inv_n 34.0
set y_inv_p 38.9
set x_bias_left 25.0
set x_cap 77.0
set y_cap 21.6
set x_out 91.0

puts "fh_core: placing devices"

# Place the PMOS row: dummy and 18 fingers of XM6, XM5 and XMP0, XMF, XMP0 and XM5, 17 fingers of XM6 and a dummy
# The gap on the right of the centre strips is wider so that XM6's two halves share XMP0's centroid, and vbp comes
# down through it.
set x [expr {$x_left + 0.745}]
foreach {name nf l w gap} {PL 19 1 10 0.7 PCL 8 1 10 0.7 PF 4 4 8 0.7 PCR 8 1 10 3.22 PR 18 1 10 0} {
    set pitch [expr {$l + 0.29}]
    set cx [expr {$x + $nf * $pitch / 2.0}]
    device $name $pfet $w $l $nf $cx [expr {$y_pmos + (10 - $w) / 2.0}] botc 0
    set x [expr {$x + $nf * $pitch + $gap}]
}
set x_vbp [expr {([col PCR 8] + [col PR 0]) / 2.0}]

# Place the input pair, ABBA over BAAB, with a dummy at each end of each row
foreach {row y} [list PAIR_HIGH $y_pair_high PAIR_LOW $y_pair_low] {
    device $row $pfet_lvt 10 2 4 $x_pair $y
    device ${row}_L $pfet_lvt 10 2 1 [expr {$x_pair - 6.425}] $y
    device ${row}_R $pfet_lvt 10 2 1 [expr {$x_pair + 6.425}] $y
}

# Place the mirror load, A BB AA BB AA BB A between dummies
# XM3 and XM4 have sources of their own, so each group is a diffusion of its own.
set load_groups {LOAD_L 1 LOAD_A0 1 LOAD_B0 2 LOAD_A1 2 LOAD_B1 2 LOAD_A2 2 LOAD_B2 2 LOAD_A3 1 LOAD_R 1}
set x [expr {$x_left + 0.745}]
foreach {name nf} $load_groups {
    device $name $nfet 5 0.6 $nf [expr {$x + $nf * 0.445}] $y_nmos botc 0
    set x [expr {$x + $nf * 0.89 + 0.7}]
}

# Place the source resistors, XR3 and XR4 between two dummies
set x_res [expr {[col LOAD_R 1] + 5.1}]
set y_res 4.7
set res_pitch 1.89
place RES sky130_fd_pr__res_high_po_1p41 $x_res $y_res {w 1.41 l 2.5 nx 4 guard 0}
proc res_x {k} {
    return [expr {$::x_res + ($k - 1.5) * $::res_pitch}]
}

# Place the second stage at the right end of the row
set x_second [expr {$x_out + 0.5 - 25 * 0.89}]
device SECOND $nfet 5 0.6 50 $x_second $y_nmos botc 0

# Place the bias units, dummy N2 N2 N1 N2 N0 N2 N1 N2 N2 dummy, over the filter capacitor
set x_units [expr {$x_bias_left + 16.18}]
set y_units 36.0
set unit_names {BIAS_D0 BIAS_N2A BIAS_N2B BIAS_N1A BIAS_N2C BIAS_N0 BIAS_N2D BIAS_N1B BIAS_N2E BIAS_N2F BIAS_D1}
foreach name $unit_names index {0 1 2 3 4 5 6 7 8 9 10} {
    device $name $nfet 5 1 1 [expr {$x_units + ($index - 5) * 1.99}] $y_units botc 0
}

# Place XMC in two rows whose gate contacts face each other
device CAP_LOW $nfet 10 10 3 $x_units 16.4 botc 0
device CAP_HIGH $nfet 10 10 3 $x_units 27.55 topc 0

# Place the branch switches
# The generator staggers the gate contacts of a 0.15 um multi-finger device over both ends.
set y_switch 40.8
device SW1 $nfet 1 0.15 2 $x_units $y_switch
device SW2 $nfet 1 0.15 6 [expr {$x_units + 8.3}] $y_switch

# Place the mode inverter
device INV_N $nfet 1 0.15 1 $x_inv $y_inv_n
device INV_P $pfet 2 0.15 1 $x_inv $y_inv_p

# Place the Miller resistor and capacitor
set x_rz [expr {$x_cap - 10.83 - 2.6}]
set y_rz 15.6
place RZ sky130_fd_pr__res_high_po_2p85 $x_rz $y_rz {w 2.85 l 4.9 guard 0}
place CC sky130_fd_pr__cap_mim_m3_1 $x_cap $y_cap {w 20.3 l 20.3}

# Read the capacitor's width back, so that its wiring follows the drawn size
# The generator centres the bottom plate, w + 1.86 um wide, on the origin and starts the top plate's metal4
# w / 2 + 0.535 um to the left of it.
select cell CC
set cap_w [dict get [cellname property [instance list celldef CC] parameters] w]
select clear

puts "fh_core: wiring the PMOS row"

# Draw the well and the tap ring on three sides, leaving the bottom open for the drains
set pmos_right [expr {[col PR 18] + 0.745}]
set pmos_bottom [expr {$y_pmos - 6.0}]
set pmos_top [expr {$y_pmos + 6.1}]
rect nwell [expr {$x_left - 0.385}] [expr {$pmos_bottom - 0.385}] [expr {$pmos_right + 0.385}] [expr {$pmos_top + 0.385}]
ring n $x_left $pmos_bottom $pmos_right $pmos_top {top left right}

# Sort the columns by net
set vdd_cols {}
set out_cols {}
set tail_cols {}
for {set k 0} {$k <= 19} {incr k} {
    if {$k == 0 || $k % 2} {lappend vdd_cols [col PL $k]} else {lappend out_cols [col PL $k]}
}
foreach name {PCL PCR} tail {{1 3} {5 7}} {
    for {set k 0} {$k <= 8} {incr k} {
        if {$k % 2 == 0} {
            lappend vdd_cols [col $name $k]
        } elseif {$k in $tail} {
            lappend tail_cols [col $name $k]
        } else {
            col_to_bar $name $k 1
        }
    }
}
for {set k 0} {$k <= 4} {incr k} {
    lappend vdd_cols [col PF $k]
}
for {set k 0} {$k <= 18} {incr k} {
    if {$k % 2 == 0 && $k < 18} {lappend out_cols [col PR $k]} else {lappend vdd_cols [col PR $k]}
}

# Take the sources up to the ring over the gate bar
set y_vdd [expr {$y_pmos + 3.6}]
foreach x $vdd_cols {
    via 1 $x $y_vdd v
    vwire m2 $x $y_vdd $pmos_top 0.26
    via 1 $x $pmos_top v
}

# Bar the gates on vbp, and tie the dummies' gates to the ring
gate_bar PL 1 1 16 PR
foreach {name j} {PL 0 PR 17} {
    set x [gx $name $j]
    rect m1 [expr {$x - 0.2}] [expr {[pady $name 1] - 0.115}] [expr {$x + 0.2}] $pmos_top
}

# Run XM6's drains down to the out joiner and XM5's to the tail bus
# The tail bus passes under the gate ends of XMP0 and XMF, which are vbp, so it keeps 0.8 um clear of them.
set y_tail_bus [expr {$y_pmos - 6.2}]
set y_joiner [expr {$y_pmos - 7.6}]
foreach x $out_cols {
    rect m1 [expr {$x - 0.115}] [expr {$y_pmos - 4.7}] [expr {$x + 0.115}] $y_joiner
}
hwire m1 $y_joiner [lindex $out_cols 0] $x_out 0.6
foreach x $tail_cols {
    rect m1 [expr {$x - 0.115}] [expr {$y_pmos - 4.7}] [expr {$x + 0.115}] $y_tail_bus
}
hwire m1 $y_tail_bus [lindex $tail_cols 0] [lindex $tail_cols end] 0.5

# Bring vbp down through the gap beside the centre strips, across the joiner on metal2
set y_vbp_bus 42.3
vwire m1 $x_vbp [pady PCR 1] [expr {$y_pmos - 6.0}] 0.3
via 1 $x_vbp [expr {$y_pmos - 6.0}] v
vwire m2 $x_vbp [expr {$y_pmos - 6.0}] $y_vbp_bus 0.3

puts "fh_core: wiring the input pair"

set pair_right [expr {$x_pair + 8.315}]
set pair_bottom [expr {$y_pair_low - 6.1}]
set pair_top [expr {$y_pair_high + 6.1}]
rect nwell [expr {$x_left - 0.385}] [expr {$pair_bottom - 0.385}] [expr {$pair_right + 0.385}] [expr {$pair_top + 0.385}]
ring n $x_left $pair_bottom $pair_right $pair_top

# Take XM1 (inn) from the top contacts and XM2 (inp) from the bottom ones
set x_inn $x_left
set x_inp [expr {$x_left + 1.2}]
foreach {name inn_fingers inp_fingers} {PAIR_HIGH {0 3} {1 2} PAIR_LOW {1 2} {0 3}} {
    set y_top [pady $name 1]
    set y_bottom [pady $name -1]
    foreach j $inn_fingers {
        via 1 [gx $name $j] $y_top h 1
    }
    foreach j $inp_fingers {
        via 1 [gx $name $j] $y_bottom h 1
    }
    hwire m2 $y_top $x_inn [gx $name [lindex $inn_fingers end]] 0.26
    hwire m2 $y_bottom $x_inp [gx $name [lindex $inp_fingers end]] 0.26
    via 2 $x_inp $y_bottom h 1
}
vwire m2 $x_inn [pady PAIR_LOW 1] [pady PAIR_HIGH 1] 0.26
vwire m3 $x_inp [pady PAIR_LOW -1] [pady PAIR_HIGH -1] 0.3

# Strap each row across all four fingers, so that both devices have the same metal over their gates
# The straps leave over the right-hand dummies, mirror and stage1 on metal3 and tail into the ring, which is tail.
set x_mirror [expr {$x_pair + 5.9}]
set x_stage1 [expr {$x_pair + 6.95}]
foreach {name mirror_cols stage1_cols} {PAIR_HIGH {0 4} {2} PAIR_LOW {2} {0 4}} {
    lassign $::devices($name) cx cy
    set y_mirror [expr {$cy + 3.0}]
    set y_stage1 $cy
    set y_tail [expr {$cy - 3.0}]
    foreach k $mirror_cols {
        via 1 [col $name $k] $y_mirror v
    }
    foreach k $stage1_cols {
        via 1 [col $name $k] $y_stage1 v
    }
    foreach k {1 3} {
        via 1 [col $name $k] $y_tail v
    }
    set x0 [col $name 0]
    hwire m2 $y_mirror $x0 $x_mirror
    hwire m2 $y_stage1 $x0 $x_stage1
    hwire m2 $y_tail $x0 $pair_right
    via 2 $x_mirror $y_mirror v
    via 2 $x_stage1 $y_stage1 v
    via 1 $pair_right $y_tail v
}

# Tie the dummies to tail
foreach name {PAIR_HIGH_L PAIR_LOW_L} {
    tie_dummy $name 1 $x_left
}
foreach name {PAIR_HIGH_R PAIR_LOW_R} {
    tie_dummy $name 1 $pair_right
}

# Bring tail from XM5 down into the pair's ring
set y_tail_run [expr {$y_pmos - 8.6}]
set x_tail_drop [lindex $tail_cols 0]
via 1 $x_tail_drop $y_tail_bus v
vwire m2 $x_tail_drop $y_tail_bus $y_tail_run
hwire m2 $y_tail_run $pair_right $x_tail_drop
vwire m2 $pair_right $y_tail_run $pair_top
via 1 $pair_right $pair_top h

puts "fh_core: wiring the NMOS row"

set nmos_right [expr {[col SECOND 50] + 0.745}]
set nmos_bottom [expr {$y_nmos - 4.6}]
set nmos_top [expr {$y_nmos + 4.6}]
ring p $x_left $nmos_bottom $nmos_right $nmos_top

# Put the load's gates and XM3's drains on the mirror bar, and take XM4's drains up to the stage1 bus
set y_stage1_bus [expr {$y_nmos + 3.6}]
set y_a_bus [expr {$y_nmos - 3.1}]
set y_b_bus [expr {$y_nmos - 3.9}]
gate_bar LOAD_A0 1 0 0 LOAD_A3
set a_sources {}
set b_sources {}
foreach {name drains sources} {LOAD_A0 {1} {0} LOAD_A1 {1} {0 2} LOAD_A2 {1} {0 2} LOAD_A3 {0} {1}} {
    foreach k $drains {
        col_to_bar $name $k 1
    }
    foreach k $sources {
        lappend a_sources [col $name $k]
    }
}
foreach name {LOAD_B0 LOAD_B1 LOAD_B2} {
    set x [col $name 1]
    via 1 $x [expr {$y_nmos + 1.3}] v
    vwire m2 $x [expr {$y_nmos + 1.3}] $y_stage1_bus 0.26
    lappend b_sources [col $name 0] [col $name 2]
}
hwire m2 $y_stage1_bus [col LOAD_B0 1] [gx SECOND 0]

# Bring mirror and stage1 down from the pair
vwire m3 $x_mirror [expr {$y_pair_high + 3.0}] [pady LOAD_A0 1]
via 2 $x_mirror [pady LOAD_A0 1] v 1
via 1 $x_mirror [pady LOAD_A0 1] v 1
vwire m3 $x_stage1 $y_pair_high $y_stage1_bus
via 2 $x_stage1 $y_stage1_bus h

# Take XM3's sources down to the A bus and XM4's to the B bus
foreach x $a_sources {
    rect m1 [expr {$x - 0.115}] [expr {$y_nmos - 2.2}] [expr {$x + 0.115}] $y_a_bus
}
foreach x $b_sources {
    via 1 $x [expr {$y_nmos - 1.6}] v
    vwire m2 $x [expr {$y_nmos - 1.6}] $y_b_bus 0.26
}
set x_a_hop [expr {[col LOAD_R 1] + 0.9}]
hwire m1 $y_a_bus [lindex $a_sources 0] $x_a_hop
via 1 $x_a_hop $y_a_bus h
hwire m2 $y_a_bus $x_a_hop [res_x 1]
via 1 [res_x 1] $y_a_bus h
hwire m2 $y_b_bus [lindex $b_sources 0] [res_x 2]
vwire m2 [res_x 2] $y_b_bus [expr {$y_a_bus - 0.2}] 0.26
via 1 [res_x 2] [expr {$y_a_bus - 0.2}] h

# Tie the resistors' upper ends and both ends of the dummies to the ring
set y_res_low [expr {$y_res - 2.25}]
set y_res_high [expr {$y_res + 2.25}]
foreach k {0 1 2 3} {
    vwire m1 [res_x $k] $y_res_high $nmos_top 0.6
}
foreach k {0 3} {
    vwire m1 [res_x $k] $y_res_low $nmos_bottom 0.6
}

# Tie the load's dummies to the ring
foreach name {LOAD_L LOAD_R} {
    tie_dummy $name 1 "" $nmos_top
}

# Put XM7's gates on stage1, its drains on the out strap below and its sources on the ring
set y_out_strap $y_a_bus
gate_bar SECOND 1 0 49
set x_stage1_in [gx SECOND 0]
vwire m2 $x_stage1_in $y_stage1_bus [pady SECOND 1] 0.26
via 1 $x_stage1_in [pady SECOND 1] h
for {set k 0} {$k <= 50} {incr k} {
    set x [col SECOND $k]
    if {$k % 2} {
        via 1 $x [expr {$y_nmos - 1.5}] v
        vwire m2 $x [expr {$y_nmos - 1.5}] $y_out_strap 0.26
    } else {
        col_out SECOND $k -1 $nmos_bottom
    }
}
hwire m2 $y_out_strap [col SECOND 1] $x_out 0.6

puts "fh_core: wiring the bias"

set bias_right [expr {$x_bias_left + 32.36}]
set bias_bottom 10.6
set bias_top 43.2
ring p $x_bias_left $bias_bottom $bias_right $bias_top

# Join the rings on vss
rect m1 $x_bias_left [expr {$nmos_top + 0.2}] $bias_right [expr {$bias_bottom - 0.2}]

# Join the filter capacitor's facing gate contacts on iref and its columns to vss
set y_cap_bar [expr {([pady CAP_LOW 1] + [pady CAP_HIGH -1]) / 2.0}]
rect m1 [expr {[gx CAP_LOW 0] - [pad_half CAP_LOW]}] [expr {[pady CAP_LOW 1] - 0.115}] \
    [expr {[gx CAP_LOW 2] + [pad_half CAP_LOW]}] [expr {[pady CAP_HIGH -1] + 0.115}]
set y_vss_strip 33.0
for {set k 0} {$k <= 3} {incr k} {
    col_out CAP_LOW $k -1 $bias_bottom
    col_out CAP_HIGH $k 1 $y_vss_strip
}
hwire m1 $y_vss_strip $x_bias_left $bias_right 0.4

# Take the units' sources down to the strip, XMN2's drains down to the boost bus and XMN1's up to the base bus
set y_boost_bus $y_vss_strip
set y_base_bus 39.6
gate_bar BIAS_N2A 1 0 0 BIAS_N2F
col_to_bar BIAS_N0 0 1
set boost_xs {}
foreach name [lrange $unit_names 1 9] {
    col_out $name 1 -1 $y_vss_strip
    set x [col $name 0]
    if {[string match BIAS_N2* $name]} {
        via 1 $x [expr {$y_units - 1.5}] v
        vwire m2 $x [expr {$y_units - 1.5}] $y_boost_bus 0.26
        lappend boost_xs $x
    } elseif {[string match BIAS_N1* $name]} {
        via 1 $x [expr {$y_units + 1.5}] v
        vwire m2 $x [expr {$y_units + 1.5}] $y_base_bus 0.26
    }
}
foreach name {BIAS_D0 BIAS_D1} {
    tie_dummy $name 1
    col_out $name 0 -1 $y_vss_strip
    col_out $name 1 -1 $y_vss_strip
}
set x_boost_rise [expr {[col BIAS_D1 1] + 1.5}]
hwire m2 $y_boost_bus [lindex $boost_xs 0] $x_boost_rise 0.4
vwire m2 $x_boost_rise $y_boost_bus $y_base_bus 0.3
hwire m2 $y_base_bus [col BIAS_N1A 0] [col BIAS_N1B 0] 0.4

# Take the switches' sources down to base and boost and their drains up to vbp, on metal2 across the gate bars
set vbp_xs [list [col SW1 1] [col SW2 1] [col SW2 3] [col SW2 5]]
foreach {name k} {SW1 0 SW1 2 SW2 0 SW2 2 SW2 4 SW2 6} {
    via 1 [col $name $k] $y_switch v 1
    vwire m2 [col $name $k] $y_switch $y_base_bus 0.26
}
hwire m2 $y_base_bus [col SW2 0] $x_boost_rise 0.4
foreach x $vbp_xs {
    via 1 $x $y_switch v 1
    vwire m2 $x $y_switch $y_vbp_bus 0.26
}
hwire m2 $y_vbp_bus [lindex $vbp_xs 0] $x_vbp 0.4

# Put fast on XMS2's gates and vdd on XMS1's, with the contacts of both ends joined beside each device
set y_switch_bar [pady SW1 1]
foreach {name x_join} [list SW1 [expr {[col SW1 0] - 0.45}] SW2 [expr {[col SW2 6] + 0.45}]] {
    lassign $::devices($name) cx cy w l nf
    foreach side {1 -1} {
        set y [pady $name $side]
        rect m1 [expr {min([gx $name 0] - 0.145, $x_join - 0.115)}] [expr {$y - 0.115}] \
            [expr {max([gx $name [expr {$nf - 1}]] + 0.145, $x_join + 0.115)}] [expr {$y + 0.115}]
    }
    vwire m1 $x_join [pady $name -1] [pady $name 1] 0.23
}
set x_fast_landing [expr {[col SW2 6] + 1.1}]
hwire m1 $y_switch_bar [col SW2 6] $x_fast_landing 0.23
stack $x_fast_landing $y_switch_bar 3 h 1
set x_switch_vdd [expr {[col SW1 0] - 1.1}]
hwire m1 $y_switch_bar $x_switch_vdd [col SW1 0] 0.23
via 1 $x_switch_vdd $y_switch_bar h

# Join iref from the units' bar down to the capacitor's bar
set x_iref [gx BIAS_N0 0]
stack $x_iref [pady BIAS_N0 1] 3 h 1
stack $x_iref $y_cap_bar 3 h 1
vwire m3 $x_iref $y_cap_bar [pady BIAS_N0 1] 0.3

puts "fh_core: wiring the inverter"

set inv_n_bottom [expr {$y_inv_n - 1.6}]
set inv_n_top [expr {$y_inv_n + 1.6}]
set inv_p_bottom [expr {$y_inv_p - 2.1}]
set inv_p_top [expr {$y_inv_p + 2.1}]
ring p [expr {$x_inv - 1.0}] $inv_n_bottom [expr {$x_inv + 1.0}] $inv_n_top
rect nwell [expr {$x_inv - 1.385}] [expr {$inv_p_bottom - 0.385}] [expr {$x_inv + 1.385}] [expr {$inv_p_top + 0.385}]
ring n [expr {$x_inv - 1.0}] $inv_p_bottom [expr {$x_inv + 1.0}] $inv_p_top

# Tie the sources to the rings
pad_fill INV_N -1
pad_fill INV_P 1
foreach {name y} [list INV_N $y_inv_n INV_P $y_inv_p] {
    rect m1 [expr {$x_inv - 1.205}] [expr {$y - 0.15}] [expr {[col $name 0] + 0.115}] [expr {$y + 0.15}]
}
hwire m1 $y_inv_n [expr {$x_inv + 1.0}] $x_bias_left

# Join the gates on slow
via 1 $x_inv [pady INV_N 1] h 1
via 1 $x_inv [pady INV_P -1] h 1
vwire m2 $x_inv [pady INV_N 1] [pady INV_P -1] 0.26

# Carry fast over the bias block to the switch gates
set x_fast [col INV_N 1]
set y_fast_run [expr {$bias_top - 0.2}]
foreach y [list $y_inv_n $y_inv_p] {
    stack $x_fast $y 3 v 1
}
vwire m3 $x_fast $y_inv_n $y_fast_run 0.3
hwire m3 $y_fast_run $x_fast $x_fast_landing 0.3
vwire m3 $x_fast_landing $y_fast_run $y_switch_bar 0.3

# Bring vdd from the PMOS ring to the inverter and to XMS1's gate
set x_vdd_drop [expr {$x_inv - 1.6}]
set y_vdd_run [expr {$y_pmos - 6.4}]
via 1 $x_left $pmos_bottom v
vwire m2 $x_left $pmos_bottom $y_vdd_run 0.4
hwire m2 $y_vdd_run $x_left $x_vdd_drop 0.4
via 2 $x_vdd_drop $y_vdd_run h
vwire m3 $x_vdd_drop $y_vdd_run $y_switch_bar 0.4
via 2 $x_vdd_drop $y_switch_bar h
hwire m2 $y_switch_bar $x_vdd_drop $x_switch_vdd 0.4
vwire m2 [expr {$x_inv - 0.6}] $inv_p_top $y_switch_bar 0.4
via 1 [expr {$x_inv - 0.6}] $inv_p_top h

puts "fh_core: wiring out and the Miller branch"

# Take out down the right-hand side on metal3, from the joiner to XM7's strap, and branch off to the plate
stack $x_out $y_joiner 3 v
vwire m3 $x_out $y_joiner $y_out_strap 0.6
via 2 $x_out $y_out_strap h
hwire m3 $y_cap [expr {$x_cap + $cap_w / 2.0}] $x_out 1.0

# Put XRZ's lower end on XM7's gate bar, and its upper end on the top plate (metal4)
set y_rz_low [expr {$y_rz - 3.45}]
via 1 $x_rz $y_rz_low h
vwire m2 $x_rz $y_rz_low [pady SECOND 1] 0.3
via 1 $x_rz [pady SECOND 1] h
set y_rz_high [expr {$y_rz + 3.45}]
stack $x_rz $y_rz_high 4 h
hwire m4 $y_rz_high $x_rz [expr {$x_cap - $cap_w / 2.0 + 1.0}] 1.0

puts "fh_core: labelling ports"

# Label the ports on metal
label_at vdd m1 [gx PCL 0] $pmos_top
label_at vss m1 [expr {$x_bias_left + 2.0}] $nmos_bottom
label_at iref m1 [gx BIAS_N1A 0] [pady BIAS_N1A 1]
label_at slow m2 $x_inv [expr {([pady INV_N 1] + [pady INV_P -1]) / 2.0}]
label_at inp m3 $x_inp [expr {([pady PAIR_LOW -1] + [pady PAIR_HIGH -1]) / 2.0}]
label_at inn m2 $x_inn [expr {([pady PAIR_LOW 1] + [pady PAIR_HIGH 1]) / 2.0}]
label_at out m3 $x_out [expr {($y_joiner + $y_cap) / 2.0}]

# Write the GDS, then check Magic's full rules
# The GDS is written first because after a full rule check Magic leaves the high-resistance poly marker out of it.
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "fh_core: %.3f x %.3f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out_dir/fh_core.gds
puts "fh_core: wrote $out_dir/fh_core.gds"

puts "fh_core: checking rules"
drc style drc(full)
drc check
drc catchup
puts "fh_core: [drc list count total] Magic DRC errors"
quit -noprompt
