# run from the project root by layout/layout.mk, sizes in um, origin at the first switch of the top row

source layout/primitives.tcl

# met1 stripe extension from a device edge to a track, with its via
proc drop {x from y} {
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
    via1 $x $y
}

start ptat_rotate

set switch [device sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set pitch 2.0
set row_pitch 6.2
set stripe 0.32
set gate_offset 0.95

# rows are positions, columns are gate lines; the unit in row p, column k is (p - k) mod 4
set positions {c1 c2 kx ky}
set units {ua ub uc ud}
set unit_offsets {-2.3 -3.1 -3.9 -4.7}
set position_offset -1.5
set strap_x {-5.6 -4.8 -4.0 -3.2}

set track_left [expr {[lindex $strap_x 0] - 0.2}]
set track_right 9.2
set ring_left -7.2
set ring_right 10.6
set ring_top 3.0
set ring_bottom -24.9
set gate_top 1.6

foreach position $positions p {0 1 2 3} {
    set yr [expr {-$p * $row_pitch}]
    set bottom [expr {$yr - 0.68}]

    for {set k 0} {$k < 4} {incr k} {
        set xc [expr {$k * $pitch}]
        set u [expr {($p - $k + 4) % 4}]
        place $switch $xc $yr
        drop [expr {$xc - $stripe}] $bottom [expr {$yr + [lindex $unit_offsets $u]}]
        drop [expr {$xc + $stripe}] $bottom [expr {$yr + $position_offset}]
        rect metal1 [expr {$xc - 0.155}] [expr {$yr + 0.525}] [expr {$xc + $gate_offset + 0.15}] [expr {$yr + 0.755}]
    }

    # row end dummies, tied to the ring in li under the unit straps
    foreach xc [list -$pitch [expr {4 * $pitch}]] side {-1 1} {
        place $switch $xc $yr
        rect metal1 [expr {$xc - 0.435}] [expr {$yr + 0.2}] [expr {$xc - 0.1}] [expr {$yr + 0.755}]
        rect metal1 [expr {$xc + 0.1}] [expr {$yr + 0.2}] [expr {$xc + 0.435}] [expr {$yr + 0.755}]
        set outer [expr {$xc + $side * $stripe}]
        set edge [expr {$side < 0 ? $ring_left + 0.4 : $ring_right - 0.4}]
        rect locali [expr {min($outer, $edge)}] [expr {$yr - 0.45}] [expr {max($outer, $edge)}] [expr {$yr - 0.15}]
    }

    # every track spans the same length
    foreach offset [concat $position_offset $unit_offsets] {
        set y [expr {$yr + $offset}]
        rect metal2 $track_left [expr {$y - 0.2}] $track_right [expr {$y + 0.2}]
    }
    foreach x $strap_x offset $unit_offsets {
        via1 $x [expr {$yr + $offset}]
    }
    pin $position metal2 [expr {$track_right - 0.4}] [expr {$yr + $position_offset - 0.2}] $track_right [expr {$yr + $position_offset + 0.2}]
}

# unit straps
set last_row [expr {-3 * $row_pitch}]
foreach x $strap_x unit $units offset $unit_offsets {
    rect metal1 [expr {$x - 0.2}] [expr {$last_row + $offset - 0.2}] [expr {$x + 0.2}] $gate_top
    pin $unit metal1 [expr {$x - 0.2}] [expr {$gate_top - 0.4}] [expr {$x + 0.2}] $gate_top
}

# gate lines, one per column
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$k * $pitch + $gate_offset}]
    rect metal1 [expr {$x - 0.15}] [expr {$last_row + 0.525}] [expr {$x + 0.15}] $gate_top
    pin sb$k metal1 [expr {$x - 0.15}] [expr {$gate_top - 0.4}] [expr {$x + 0.15}] $gate_top
}

ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top 0.8
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
pin vdda metal1 $ring_left -0.3 [expr {$ring_left + 0.8}] 0.3

# substrate tie: a p-tap ring on vssa outside the n-well
set well_gap 0.4
set pleft [expr {$ring_left - 0.4 - $well_gap - 0.8}]
set pright [expr {$ring_right + 0.4 + $well_gap + 0.8}]
set pbottom [expr {$ring_bottom - 0.4 - $well_gap - 0.8}]
set ptop [expr {$ring_top + 0.4 + $well_gap + 0.8}]
ring psd psc $pleft $pbottom $pright $ptop 0.8
pin vssa metal1 $pleft -0.3 [expr {$pleft + 0.8}] 0.3

finish ptat_rotate
