# run from the project root by layout/layout.mk, sizes in um, origin at the centre of the row

source layout/primitives.tcl

start res_array

# one unit for every slot, l 66.7 at w 0.69
set unit [device sky130_fd_pr__res_high_po_0p69 {w 0.69 l 66.7 guard 0 full_metal 1}]

# poly outline of the generator's cell
set poly_half 0.345
set poly_end 35.43

set pitch 1.17
set slots 29

# metal2 over the heads, rp on the inner track and rc jumps on the outer one
set track_long 33.75
set track_jump 34.95
set bridge_low 34.1
set bridge_high 34.6

# rp at four slots about the middle one, rc in the rest
set rp_slots {3 11 17 25}
set rc_slots {}
for {set slot 0} {$slot < $slots} {incr slot} {
    if {[lsearch $rp_slots $slot] < 0} {
        lappend rc_slots $slot
    }
}

proc slot_x {slot} {
    global pitch slots
    return [expr {($slot + 1 - ($slots + 1) / 2.0) * $pitch}]
}

# end is 1 at the top heads and -1 at the bottom ones
proc bridge {x1 x2 end} {
    global bridge_low bridge_high
    set y1 [expr {$end > 0 ? $bridge_low : -$bridge_high}]
    set y2 [expr {$end > 0 ? $bridge_high : -$bridge_low}]
    rect metal1 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc jump {x1 x2 y} {
    via1 $x1 $y
    via1 $x2 $y
    rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.16}] [expr {max($x1, $x2)}] [expr {$y + 0.16}]
}

for {set slot -1} {$slot <= $slots} {incr slot} {
    place $unit [slot_x $slot] 0
}

set ring_x [expr {[slot_x $slots] + $poly_half + 0.6}]
set ring_y [expr {$poly_end + 0.6}]
set ring_width 0.8
set outer_x [expr {$ring_x + $ring_width}]
set outer_y [expr {$ring_y + $ring_width}]

# dummies, both heads strapped to the ring
foreach slot [list -1 $slots] side {-1 1} {
    foreach end {-1 1} {
        bridge [slot_x $slot] [expr {$side * $ring_x}] $end
    }
}

# rc string from g at the bottom of its first unit
set end -1
set previous {}
foreach slot $rc_slots {
    if {$previous ne {} && $slot - $previous == 1} {
        bridge [slot_x $previous] [slot_x $slot] $end
    } elseif {$previous ne {}} {
        jump [slot_x $previous] [slot_x $slot] [expr {$end * $track_jump}]
    }
    set end [expr {-$end}]
    set previous $slot
}
bridge [slot_x $previous] [slot_x $slots] $end

# rp string from ns2 at the top of its first unit, ending on the ring
set end 1
set previous {}
foreach slot $rp_slots {
    if {$previous ne {}} {
        jump [slot_x $previous] [slot_x $slot] [expr {$end * $track_long}]
    }
    set end [expr {-$end}]
    set previous $slot
}
jump [slot_x $previous] [expr {$ring_x + 0.4}] [expr {$end * $track_long}]

ring psd psc -$outer_x -$outer_y $outer_x $outer_y $ring_width

# ports, ns2 and g on metal2 out over the left side of the ring
foreach name {ns2 g} slot [list [lindex $rp_slots 0] [lindex $rc_slots 0]] end {1 -1} {
    set x [slot_x $slot]
    set y [expr {$end * $track_long}]
    via1 $x $y
    rect metal2 -$outer_x [expr {$y - 0.16}] $x [expr {$y + 0.16}]
    pin $name metal2 -$outer_x [expr {$y - 0.16}] [expr {-$outer_x + 0.5}] [expr {$y + 0.16}]
}
pin vssa metal1 -$outer_x -0.3 -$ring_x 0.3

finish res_array
