# The cell ring of analog/ring.spice, drawn on the kit's device generators.
# Run from the project's root: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl
# It writes build/ring.gds.

set here [file dirname [info script]]
source $here/devs.tcl
source $here/ring_bias.tcl
source $here/ring_core.tcl

cellname create ring
load ring
edit

# BIAS LEFT, STAGES AND BANK RIGHT
draw_bias
draw_core

# GATE LINES FROM THE BIAS TO THE STAGES
# Each line leaves the bias half on met3 at x = -1 and steps on met2 to its height over the stages.
set ybias {nfix 56.1 en 57.2 enb 58.3 ntune 59.4 ptune 60.5 pfix 61.6}
foreach {name xjog} {nfix -0.8 ntune -0.2 enb 0.4 en 1.0 pfix 1.6 ptune 2.2} {
    set from [dict get $ybias $name]
    set to [expr {$ys + [dict get $ybus $name]}]
    wire metal3 0.4 -1.0 $from $xjog $from
    via2 $xjog $from
    wire metal2 0.3 $xjog $from $xjog $to
    via2 $xjog $to
}

# SUPPLY SPINES
set ybottom [expr {$ydecode - 1.4}]
set ytop [expr {$ys + 46.9}]
rect metal2 -5.0 $ybottom -4.0 $ytop
rect metal2 -3.0 $ybottom -2.0 $ytop
foreach y [list [expr {$ys + 46.3}] [expr {$ydecode + 6.6}]] { via1 -4.5 $y }
foreach y [list [expr {$ys + 0.6}] $yres -2.5 [expr {$ydecode - 0.9}]] { via1 -2.5 $y }
for {set t 0} {$t < 7} {incr t} { via1 -2.5 [expr {$ys - 1.5 - 3.57 - 5.0 * $t - 1.2}] }

cif ostyle gdsii
gds write build/ring.gds
puts "ring layout written"
quit -noprompt
