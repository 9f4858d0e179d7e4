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

# Draw a via1 with its metal stretched along dir (h or v) to meet the wider enclosure rule
proc via1 {x y {dir h}} {
    if {$dir eq "h"} {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a tap ring on the centre line x1 y1 x2 y2, with li and metal1 all round
proc ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set tap psd
        set cut psc
    } else {
        set tap nsd
        set cut nsc
    }
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        set horizontal [expr {$b1 == $b2}]
        foreach {layer half inset} [list $tap 0.205 0 li 0.205 0 m1 0.205 0 $cut 0.085 0.505 mcon 0.085 0.505] {
            if {$horizontal} {
                rect $layer [expr {$a1 - 0.205 + $inset}] [expr {$b1 - $half}] [expr {$a2 + 0.205 - $inset}] [expr {$b1 + $half}]
            } else {
                rect $layer [expr {$a1 - $half}] [expr {$b1 - 0.205 + $inset}] [expr {$a1 + $half}] [expr {$b2 + 0.205 - $inset}]
            }
        }
    }
}

proc label_at {name layer x y} {
    box values [i [expr {$x - 0.1}]] [i [expr {$y - 0.1}]] [i [expr {$x + 0.1}]] [i [expr {$y + 0.1}]]
    label $name c $layer
}

# Place a device from the kit's generator by its centre
proc device {name model w l nf cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf guard 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[i $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[i $cy] - ($y1 + $y2) / 2}]
    move e ${dx}i
    move n ${dy}i
    select clear
    set step [expr {$nf > 1 ? max($l, 0.185) : $l}]
    set gate_gap [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set ::devices($name) [list $cx $cy $w $l $nf [expr {$step + 0.29}] $gate_gap]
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

# Widen an unused gate contact to the metal1 minimum area
proc pad_fill {name side} {
    set x [gx $name 0]
    set y [pady $name $side]
    rect m1 [expr {$x - 0.145}] [expr {$y - $side * 0.115}] [expr {$x + 0.145}] [expr {$y + $side * 0.185}]
}

# Tie a one-finger dummy to the ring beside it, at x_rail or y_rail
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

set x_pair 9.5
set x_bias 33.405
set x_second 39.4
set x_inv 22.0
set x_cap 53.0

set y_nmos 5.0
set y_pair_low 16.0
set y_pair_high 25.64
set y_bias 16.0
set y_switch 20.5
set y_inv_n 16.0
set y_inv_p 20.9
set y_cap 21.5
set y_pmos 40.1
set y_channel 32.9

set x_inn 1.185
set x_inp 2.2
set x_tail 12.935
set x_mirror 8.855
set x_stage1 10.645
set x_tail_drop 28.0
set x_vbp_drop [expr {$x_bias - 4.5}]
set x_stage1_rise 45.0

set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

puts "fh_core: placing devices"

# Place the PMOS row
# The left strip is a dummy and 18 fingers of XM6, the centre strip XM5, XMP0 and XM5, the right strip 17 fingers of XM6 and a dummy.
device PL $pfet 10 1 19 [expr {$x_bias - 19.405}] $y_pmos
device PC $pfet 10 1 10 $x_bias $y_pmos
device PR $pfet 10 1 18 [expr {$x_bias + 18.76}] $y_pmos

# Place the input pair, ABBA over BAAB
device PAIR_HIGH $pfet_lvt 8 2 4 $x_pair $y_pair_high
device PAIR_LOW $pfet_lvt 8 2 4 $x_pair $y_pair_low
foreach {name x y} [list PAIR_HIGH_L [expr {$x_pair - 6.425}] $y_pair_high PAIR_HIGH_R [expr {$x_pair + 6.425}] $y_pair_high \
        PAIR_LOW_L [expr {$x_pair - 6.425}] $y_pair_low PAIR_LOW_R [expr {$x_pair + 6.425}] $y_pair_low] {
    device $name $pfet_lvt 8 2 1 $x $y
}

# Place the mirror load, A B B A A B between dummies
device LOAD $nfet 5 1 6 $x_pair $y_nmos
device LOAD_L $nfet 5 1 1 [expr {$x_pair - 5.215}] $y_nmos
device LOAD_R $nfet 5 1 1 [expr {$x_pair + 5.215}] $y_nmos

# Place the second stage
device SECOND $nfet 5 0.6 50 $x_second $y_nmos

# Place the bias units, dummy N2 N1 N0 N2 N2 dummy
set bias_units {BIAS_D0 BIAS_N2A BIAS_N1 BIAS_N0 BIAS_N2B BIAS_N2C BIAS_D1}
foreach name $bias_units index {0 1 2 3 4 5 6} {
    device $name $nfet 5 1 1 [expr {$x_bias + ($index - 3) * 1.99}] $y_bias
}

# Place the branch switches
foreach name {SW2A SW2B SW2C SW1} offset {-6.455 -5.255 -4.055 -2.855} {
    device $name $nfet 1 0.15 1 [expr {$x_bias + $offset}] $y_switch
}

# Place the mode inverter
device INV_N $nfet 1 0.15 1 $x_inv $y_inv_n
device INV_P $pfet 2 0.15 1 $x_inv $y_inv_p

# Place the Miller capacitor
box values [i [expr {$x_cap - 10.33}]] [i [expr {$y_cap - 9.6}]] [i [expr {$x_cap - 10.33}]] [i [expr {$y_cap - 9.6}]]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w 18.8 l 18.8
select clear

puts "fh_core: wiring the PMOS row"

# Draw the well and guard ring
set pmos_left 1.0
set pmos_right [expr {$x_bias + 31.115}]
set pmos_bottom [expr {$y_pmos - 6.1}]
set pmos_top [expr {$y_pmos + 6.1}]
rect nwell [expr {$pmos_left - 0.385}] [expr {$pmos_bottom - 0.385}] [expr {$pmos_right + 0.385}] [expr {$pmos_top + 0.385}]
ring n $pmos_left $pmos_bottom $pmos_right $pmos_top

# Sort the columns by net
set vdd_cols {}
set out_cols {}
set tail_cols {}
for {set k 0} {$k <= 19} {incr k} {
    if {$k == 0 || $k % 2} {lappend vdd_cols [col PL $k]} else {lappend out_cols [col PL $k]}
}
for {set k 0} {$k <= 10} {incr k} {
    if {$k % 2} {
        lappend vdd_cols [col PC $k]
    } elseif {$k == 4 || $k == 6} {
        col_to_bar PC $k -1
    } else {
        lappend tail_cols [col PC $k]
    }
}
for {set k 0} {$k <= 18} {incr k} {
    if {$k == 18 || $k % 2} {lappend vdd_cols [col PR $k]} else {lappend out_cols [col PR $k]}
}

# Tie the sources to the ring
set y_vdd [expr {$y_pmos + 3.8}]
foreach x $vdd_cols {
    via1 $x $y_vdd v
    vwire m2 $x $y_vdd $pmos_top 0.26
    via1 $x $pmos_top h
}
hwire m2 $y_vdd [lindex $vdd_cols 0] [lindex $vdd_cols end]

# Strap the drains
set y_out_strap [expr {$y_pmos - 1.0}]
set y_tail_strap [expr {$y_pmos - 3.0}]
foreach x $out_cols {
    via1 $x $y_out_strap v
}
hwire m2 $y_out_strap [lindex $out_cols 0] [lindex $out_cols end] 0.6
foreach x $tail_cols {
    via1 $x $y_tail_strap v
}
hwire m2 $y_tail_strap [lindex $tail_cols 0] [lindex $tail_cols end] 0.5

# Bar the gates on vbp, and tie the dummies' gates to the ring
gate_bar PL 1 1 16 PR
gate_bar PL -1 1 16 PR
foreach {name j} {PL 0 PR 17} {
    set x [gx $name $j]
    rect m1 [expr {$x - 0.48}] [expr {[pady $name 1] - 0.115}] [expr {$x + 0.48}] $pmos_top
}

puts "fh_core: wiring the input pair"

set pair_left $x_inn
set pair_right [expr {$x_pair + 8.315}]
set pair_bottom [expr {$y_pair_low - 5.1}]
set pair_top [expr {$y_pair_high + 5.1}]
rect nwell [expr {$pair_left - 0.385}] [expr {$pair_bottom - 0.385}] [expr {$pair_right + 0.385}] [expr {$pair_top + 0.385}]
ring n $pair_left $pair_bottom $pair_right $pair_top

# Take XM1 (inn) from the top contacts and XM2 (inp) from the bottom ones
foreach {name inn_fingers inp_fingers} {PAIR_HIGH {0 3} {1 2} PAIR_LOW {1 2} {0 3}} {
    set y_top [pady $name 1]
    set y_bottom [pady $name -1]
    foreach j $inn_fingers {
        via1 [gx $name $j] $y_top h
    }
    foreach j $inp_fingers {
        via1 [gx $name $j] $y_bottom h
    }
    hwire m2 $y_top $x_inn [gx $name [lindex $inn_fingers end]]
    hwire m2 $y_bottom $x_inp [gx $name [lindex $inp_fingers end]]
    via2 $x_inp $y_bottom
}
vwire m2 $x_inn [pady PAIR_LOW 1] [pady PAIR_HIGH 1]
vwire m3 $x_inp [pady PAIR_LOW -1] [pady PAIR_HIGH -1]

# Strap the drains and sources of each row
proc pair_row {name mirror_cols stage1_cols y_mirror y_stage1} {
    global x_mirror x_stage1 x_tail pair_right
    lassign $::devices($name) cx cy
    foreach k $mirror_cols {
        via1 [col $name $k] $y_mirror v
    }
    foreach k $stage1_cols {
        via1 [col $name $k] $y_stage1 v
    }
    set mirror_xs [concat [lmap k $mirror_cols {col $name $k}] $x_mirror]
    set stage1_xs [concat [lmap k $stage1_cols {col $name $k}] $x_stage1]
    hwire m2 $y_mirror [tcl::mathfunc::min {*}$mirror_xs] [tcl::mathfunc::max {*}$mirror_xs]
    hwire m2 $y_stage1 [tcl::mathfunc::min {*}$stage1_xs] [tcl::mathfunc::max {*}$stage1_xs]
    via2 $x_mirror $y_mirror
    via2 $x_stage1 $y_stage1
    set y_tail [expr {$cy - 2.0}]
    via1 [col $name 1] $y_tail v
    via1 [col $name 3] $y_tail v
    hwire m2 $y_tail [col $name 1] $pair_right
    via1 $pair_right $y_tail h
    via2 $x_tail $y_tail
}
pair_row PAIR_HIGH {0 4} {2} [expr {$y_pair_high + 2.0}] $y_pair_high
pair_row PAIR_LOW {2} {0 4} $y_pair_low [expr {$y_pair_low + 2.0}]

# Tie the dummies to tail
foreach name {PAIR_HIGH_L PAIR_LOW_L} {
    tie_dummy $name 1 $pair_left
}
foreach name {PAIR_HIGH_R PAIR_LOW_R} {
    tie_dummy $name 1 $pair_right
}

# Bring tail down from XM5
via2 $x_tail_drop $y_tail_strap
vwire m3 $x_tail_drop $y_tail_strap $y_channel
hwire m3 $y_channel $x_tail $x_tail_drop
vwire m3 $x_tail $y_channel [expr {$y_pair_low - 2.0}]

puts "fh_core: wiring the NMOS row"

set nmos_left [expr {$x_pair - 6.605}]
set nmos_right [expr {$x_second + 22.995}]
set nmos_bottom [expr {$y_nmos - 3.7}]
set nmos_top [expr {$y_nmos + 3.7}]
ring p $nmos_left $nmos_bottom $nmos_right $nmos_top

# Wire the mirror load
gate_bar LOAD 1 0 5
col_to_bar LOAD 0 1
col_to_bar LOAD 4 1
set y_source [expr {$y_nmos - 1.5}]
set y_drain [expr {$y_nmos + 1.0}]
foreach k {1 3 5} {
    set x [col LOAD $k]
    via1 $x $y_source v
    vwire m2 $x $y_source $nmos_bottom 0.26
    via1 $x $nmos_bottom h
}
set x_stage1_jog [expr {$x_pair + 6.755}]
foreach k {2 6} {
    via1 [col LOAD $k] $y_drain v
}
hwire m2 $y_drain [col LOAD 2] $x_stage1_jog
via1 $x_stage1_jog $y_drain v
vwire m1 $x_stage1_jog $y_drain [pady SECOND 1] 0.3
foreach name {LOAD_L LOAD_R} {
    tie_dummy $name -1 "" $nmos_bottom
}

# Bring mirror and stage1 down from the pair
via1 $x_mirror [pady LOAD 1] h
via2 $x_mirror [pady LOAD 1]
vwire m3 $x_mirror [expr {$y_pair_high + 2.0}] [pady LOAD 1]
via2 $x_stage1 $y_drain
vwire m3 $x_stage1 $y_pair_high $y_drain

# Wire the second stage
rect m1 [expr {$x_stage1_jog - 0.2}] [expr {[pady SECOND 1] - 0.115}] [gx SECOND 0] [expr {[pady SECOND 1] + 0.115}]
gate_bar SECOND 1 0 49
set second_out {}
for {set k 0} {$k <= 50} {incr k} {
    set x [col SECOND $k]
    if {$k % 2} {
        via1 $x $y_drain v
        lappend second_out $x
    } else {
        via1 $x $y_source v
        vwire m2 $x $y_source $nmos_bottom 0.26
        via1 $x $nmos_bottom h
    }
}
hwire m2 $y_drain [lindex $second_out 0] [lindex $second_out end] 0.5

puts "fh_core: wiring the bias"

set bias_left [expr {$x_bias - 7.42}]
set bias_right [expr {$x_bias + 7.36}]
set bias_bottom [expr {$y_bias - 3.7}]
set bias_top [expr {$y_switch + 2.0}]
ring p $bias_left $bias_bottom $bias_right $bias_top

# Wire the units, drain on the left and source on the right
gate_bar BIAS_N2A 1 0 0 BIAS_N2C
col_to_bar BIAS_N0 0 1
foreach name [lrange $bias_units 1 5] {
    set x [col $name 1]
    via1 $x [expr {$y_bias - 1.5}] v
    vwire m2 $x [expr {$y_bias - 1.5}] $bias_bottom 0.26
    via1 $x $bias_bottom h
}
foreach name {BIAS_D0 BIAS_D1} {
    tie_dummy $name -1 "" $bias_bottom
}
set y_boost [expr {$y_bias + 0.5}]
foreach name {BIAS_N2A BIAS_N2B BIAS_N2C} {
    via1 [col $name 0] $y_boost v
}
hwire m2 $y_boost [col BIAS_N2A 0] [col BIAS_N2C 0]
set y_base [expr {$y_bias + 1.8}]
via1 [col BIAS_N1 0] $y_base v

# Wire the switches, drain (vbp) up and source down
set y_vbp [expr {$y_switch + 1.9}]
set y_switch_gate [expr {$y_switch + 1.3}]
set y_boost_strap [expr {$y_switch - 1.3}]
foreach name {SW2A SW2B SW2C SW1} {
    via1 [col $name 0] $y_switch v
    vwire m2 [col $name 0] $y_switch $y_vbp 0.26
    via1 [col $name 1] $y_switch v
}
hwire m2 $y_vbp [col SW2A 0] [col SW1 0]
foreach name {SW2A SW2B SW2C} {
    vwire m2 [col $name 1] $y_switch $y_boost_strap 0.26
}
hwire m2 $y_boost_strap [col SW2A 1] [col SW2C 1]
vwire m2 [col BIAS_N2A 0] $y_boost $y_boost_strap 0.26
vwire m2 [col BIAS_N1 0] $y_base $y_switch 0.26

# Put fast on the XMS2 gates and vdd on XMS1
foreach name {SW2A SW2B SW2C SW1} {
    pad_fill $name -1
}
foreach name {SW2A SW2B SW2C SW1} {
    set x [gx $name 0]
    rect m1 [expr {$x - 0.145}] [pady $name 1] [expr {$x + 0.145}] $y_switch_gate
}
set x_fast_landing [expr {$x_bias - 3.55}]
rect m1 [expr {[gx SW2A 0] - 0.145}] [expr {$y_switch_gate - 0.13}] [expr {$x_fast_landing + 0.18}] [expr {$y_switch_gate + 0.13}]
via1 $x_fast_landing $y_switch_gate h
via2 $x_fast_landing $y_switch_gate
set x_switch_vdd [expr {$x_bias - 1.8}]
rect m1 [expr {[gx SW1 0] - 0.145}] [expr {$y_switch_gate - 0.13}] [expr {$x_switch_vdd + 0.18}] [expr {$y_switch_gate + 0.13}]
via1 $x_switch_vdd $y_switch_gate h
via2 $x_switch_vdd $y_switch_gate
vwire m3 $x_switch_vdd $y_switch_gate $pmos_bottom
via2 $x_switch_vdd $pmos_bottom
via1 $x_switch_vdd $pmos_bottom h

# Bring vbp down from the PMOS gate bar
via1 $x_vbp_drop [pady PC -1] h
vwire m2 $x_vbp_drop [pady PC -1] $y_vbp 0.3

# Join the rings on vss
rect m1 [expr {$x_bias - 0.5}] $nmos_top [expr {$x_bias + 0.5}] $bias_bottom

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

# Join the gates on slow
via1 $x_inv [pady INV_N 1] h
via1 $x_inv [pady INV_P -1] h
vwire m2 $x_inv [pady INV_N 1] [pady INV_P -1] 0.26

# Carry fast to the switch gates
set x_fast [col INV_N 1]
foreach y [list $y_inv_n $y_inv_p] {
    via1 $x_fast $y v
    via2 $x_fast $y
}
vwire m3 $x_fast $y_inv_n $y_switch_gate
hwire m3 $y_switch_gate $x_fast $x_fast_landing

# Feed the inverter's rings
set x_inv_vdd [expr {$x_inv - 0.5}]
via1 $x_inv_vdd $inv_p_top h
vwire m2 $x_inv_vdd $inv_p_top $pmos_bottom 0.3
via1 $x_inv_vdd $pmos_bottom h
hwire m1 $y_inv_n [expr {$x_inv + 1.0}] $bias_left

puts "fh_core: wiring the capacitor"

# Put the bottom plate (metal3) on out, from XM6 above and XM7 below
set cap_bottom [expr {$y_cap - 9.6}]
set cap_top [expr {$y_cap + 9.6}]
via2 $x_cap $y_out_strap
vwire m3 $x_cap $y_out_strap [expr {$cap_top - 0.5}]
foreach x {50.0 56.0} {
    via2 $x $y_drain
    vwire m3 $x $y_drain [expr {$cap_bottom + 0.5}]
}

# Put the top plate (metal4) on stage1, from the second stage's gate bar
set y_bar [pady SECOND 1]
via1 $x_stage1_rise $y_bar h
via2 $x_stage1_rise $y_bar
via3 $x_stage1_rise $y_bar
rect m3 [expr {$x_stage1_rise - 0.3}] [expr {$y_bar - 0.3}] [expr {$x_stage1_rise + 0.3}] [expr {$y_bar + 0.3}]
vwire m4 $x_stage1_rise $y_bar [expr {$y_cap - 9.205 + 0.5}] 0.6

puts "fh_core: labelling ports"

# Label the ports on metal

label_at vdd m1 [gx PC 1] $pmos_top
label_at vss m1 $x_bias $nmos_bottom
label_at iref m1 [gx BIAS_N0 0] [pady BIAS_N0 1]
label_at slow m2 $x_inv [expr {([pady INV_N 1] + [pady INV_P -1]) / 2.0}]
label_at inp m3 $x_inp [expr {([pady PAIR_LOW -1] + [pady PAIR_HIGH -1]) / 2.0}]
label_at inn m2 $x_inn [expr {([pady PAIR_LOW 1] + [pady PAIR_HIGH 1]) / 2.0}]
label_at out m3 $x_cap [expr {($y_out_strap + $cap_top) / 2.0}]

# Check Magic's full rules and write the GDS
select top cell
puts "fh_core: checking rules"
drc style drc(full)
drc check
drc catchup
puts "fh_core: [drc list count total] Magic DRC errors"

lassign [box values] x1 y1 x2 y2
puts [format "fh_core: %.3f x %.3f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $out_dir/fh_core.gds
puts "fh_core: wrote $out_dir/fh_core.gds"
quit -noprompt
