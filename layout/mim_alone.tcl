# Miller capacitor alone

# Read the capacitor's size from the environment
set side_w $env(MIM_W)
set side_l $env(MIM_L)
set out_dir build/mim
file mkdir $out_dir
cd $out_dir
units internal
snap internal

# Draw the capacitor from the kit's generator and label both plates
load mim_alone -force
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CC w $side_w l $side_l
select cell CC
lassign [box values] x1 y1 x2 y2
select clear
set cx [expr {($x1 + $x2) / 2}]
set cy [expr {($y1 + $y2) / 2}]
box values [expr {$cx - 20}] [expr {$cy - 20}] [expr {$cx + 20}] [expr {$cy + 20}]
label top c m4
box values [expr {$x1 + 20}] [expr {$cy - 20}] [expr {$x1 + 60}] [expr {$cy + 20}]
label bottom c m3

# Extract it with every coupling capacitance
select top cell
extract style ngspice(si)
extract all
ext2spice cthresh 0
ext2spice -o mim_alone.spice

# Draw bare metal3 and metal4 plates of the capacitor's size for comparison
load plates_alone -force
set side_x [expr {int(round($side_w * 200))}]
set side_y [expr {int(round($side_l * 200))}]
box values 0 0 $side_x $side_y
paint m3
paint m4
box values 10 10 50 50
label bottom c m3
box values [expr {$side_x / 2}] [expr {$side_y / 2}] [expr {$side_x / 2 + 40}] [expr {$side_y / 2 + 40}]
label top c m4
select top cell
extract all
ext2spice cthresh 0
ext2spice -o plates_alone.spice
quit -noprompt
