# run from the project root by layout/layout.mk, sizes in um, origin at the centre of m1

source layout/primitives.tcl

start ptat_core

# nmos sensing pair
set nunit [device sky130_fd_pr__nfet_01v8 {w 10 l 2.5 nf 4 guard 0 topc 1 botc 0 full_metal 1}]
set ndummy [device sky130_fd_pr__nfet_01v8 {w 10 l 2.5 nf 1 guard 0 topc 1 botc 0 full_metal 1}]

# offsets of the generator's cells: diffusion half widths, source and drain
# stripes, and the row of gate contacts at the top
set unit_half 5.725
set dummy_half 1.54
set stripes {-5.58 -2.79 0 2.79 5.58}
set bar_low 5.005
set bar_high 5.405

set pitch_x 12.6
set pitch_y 13.6
set dummy_x [expr {2 * $pitch_x - $unit_half + $dummy_half}]
set track_ns2 2.5
set track_nd2 0.0
set track_vssa -2.5

set vertical_vgn [expr {$dummy_x + 2.6}]
set vertical_nd2 [expr {$vertical_vgn + 1.0}]
set vertical_ns2 [expr {$vertical_nd2 + 1.0}]
set nring_x [expr {$vertical_ns2 + 1.0}]
set nring_y [expr {$pitch_y + 6.2}]

foreach row {-1 0 1} {
    set yc [expr {$row * $pitch_y}]

    foreach column {-1 0 1} {
        set xc [expr {$column * $pitch_x}]
        set is_m1 [expr {$row == 0 && $column == 0}]
        place $nunit $xc $yc

        # gate bar over the four poly contacts
        rect metal1 [expr {$xc - 5.415}] [expr {$yc + $bar_low}] [expr {$xc + 5.415}] [expr {$yc + $bar_high}]
        foreach finger {-4.185 -1.395 1.395 4.185} {
            via1 [expr {$xc + $finger}] [expr {$yc + 5.205}]
        }

        foreach index {0 1 2 3 4} {
            set x [expr {$xc + [lindex $stripes $index]}]
            set is_source [expr {$index % 2 == 0}]
            if {$is_m1 && !$is_source} {
                rect metal1 [expr {$x - 0.115}] [expr {$yc + 4.8}] [expr {$x + 0.115}] [expr {$yc + 5.1}]
            } elseif {$is_m1} {
                via1 $x [expr {$yc + $track_vssa}]
            } elseif {$is_source} {
                via1 $x [expr {$yc + $track_ns2}]
            } else {
                via1 $x [expr {$yc + $track_nd2}]
            }
        }
    }

    # row end dummies, every terminal on vssa
    foreach side {-1 1} {
        set xc [expr {$side * $dummy_x}]
        place $ndummy $xc $yc
        rect metal1 [expr {$xc + 1.0}] [expr {$yc + 4.7}] [expr {$xc + 1.51}] [expr {$yc + 5.235}]
        via1 [expr {$xc - 1.395}] [expr {$yc + $track_vssa}]
        via1 [expr {$xc + 1.395}] [expr {$yc + $track_vssa}]
    }

    # row tracks, joined at both sides
    rect metal2 [expr {-$vertical_vgn - 0.3}] [expr {$yc + $bar_low}] [expr {$vertical_vgn + 0.3}] [expr {$yc + $bar_high}]
    rect metal2 [expr {-$vertical_nd2 - 0.3}] [expr {$yc + $track_nd2 - 0.3}] [expr {$vertical_nd2 + 0.3}] [expr {$yc + $track_nd2 + 0.3}]
    rect metal2 [expr {-$vertical_ns2 - 0.3}] [expr {$yc + $track_ns2 - 0.3}] [expr {$vertical_ns2 + 0.3}] [expr {$yc + $track_ns2 + 0.3}]
    rect metal2 [expr {-$nring_x - 0.8}] [expr {$yc + $track_vssa - 0.3}] [expr {$nring_x + 0.8}] [expr {$yc + $track_vssa + 0.3}]
    foreach side {-1 1} {
        via1 [expr {$side * $vertical_vgn}] [expr {$yc + 5.205}]
        via1 [expr {$side * $vertical_nd2}] [expr {$yc + $track_nd2}]
        via1 [expr {$side * $vertical_ns2}] [expr {$yc + $track_ns2}]
        via1 [expr {$side * ($nring_x + 0.4)}] [expr {$yc + $track_vssa}]
    }
}

foreach side {-1 1} {
    foreach {x low high} [list $vertical_vgn [expr {-$pitch_y + $bar_low}] [expr {$pitch_y + $bar_high}] \
                              $vertical_nd2 [expr {-$pitch_y - 0.3}] [expr {$pitch_y + 0.3}] \
                              $vertical_ns2 [expr {-$pitch_y + 2.2}] [expr {$pitch_y + 2.8}]] {
        set x [expr {$side * $x}]
        rect metal1 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    }
}

# substrate taps between the rows, in li only so that they pass under the side straps
foreach row {-1 0} {
    set y [expr {$row * $pitch_y + 6.8}]
    set x [expr {$nring_x + 0.4}]
    rect psd -$x [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    rect locali -$x [expr {$y - 0.4}] $x [expr {$y + 0.4}]
    rect psc [expr {-$nring_x + 0.5}] [expr {$y - 0.17}] [expr {$nring_x - 0.5}] [expr {$y + 0.17}]
}

ring psd psc [expr {-$nring_x - 0.8}] [expr {-$nring_y - 0.8}] [expr {$nring_x + 0.8}] [expr {$nring_y + 0.8}] 0.8

# pmos ptat units a b c d, two halves each, dummies at the row ends
set punit [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 4 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set pitch_p 5.4
set order {dummy a b c d d c b a dummy}
set tracks [dict create vdda -2.2 ua -3.1 ub -4.0 uc -4.9 ud -5.8]
set pring_x [expr {$nring_x + 0.3}]
set prow_y [expr {$nring_y + 0.8 + 1.5 + 0.4 + 7.6}]

set p0 [expr {-4.5 * $pitch_p}]
foreach unit $order index {0 1 2 3 4 5 6 7 8 9} {
    set xc [expr {$p0 + $index * $pitch_p}]
    place $punit $xc $prow_y
    set left [expr {$xc - 2.145}]
    set right [expr {$xc + 2.145}]
    if {$unit eq "dummy"} {
        rect metal1 [expr {$xc + 1.5}] [expr {$prow_y + 0.6}] [expr {$xc + 2.26}] [expr {$prow_y + 1.255}]
        set nets [list $left vdda $right vdda]
    } elseif {$index < 5} {
        set nets [list $left u$unit $right vdda]
    } else {
        set nets [list $left vdda $right u$unit]
    }
    foreach {x net} $nets {
        set y [expr {$prow_y + [dict get $tracks $net]}]
        rect metal1 [expr {$x - 0.115}] [expr {$y - 0.16}] [expr {$x + 0.115}] [expr {$prow_y - 1.0}]
        via1 $x $y
    }
}

# gate line, kept to the eight live halves
set gate_left [expr {$p0 + $pitch_p - 1.98}]
rect metal1 $gate_left [expr {$prow_y + 1.025}] [expr {-$gate_left}] [expr {$prow_y + 1.455}]

dict for {net offset} $tracks {
    set y [expr {$prow_y + $offset}]
    if {$net eq "vdda"} {
        set x [expr {$pring_x + 0.8}]
        via1 [expr {-$pring_x - 0.4}] $y
        via1 [expr {$pring_x + 0.4}] $y
    } else {
        set x [expr {-$p0 - $pitch_p + 2.4}]
    }
    rect metal2 [expr {-$x}] [expr {$y - 0.25}] $x [expr {$y + 0.25}]
}

set pring_low [expr {$prow_y - 7.6}]
set pring_high [expr {$prow_y + 3.0}]
ring nsd nsc [expr {-$pring_x - 0.8}] $pring_low [expr {$pring_x + 0.8}] $pring_high 0.8
rect nwell [expr {-$pring_x - 1.2}] [expr {$pring_low - 0.4}] [expr {$pring_x + 1.2}] [expr {$pring_high + 0.4}]

# ports
# vgn, nd2 and ns2 leave on metal2 at the left edge, clear of every other net's
# metal2: vgn from its strap between the rows, nd2 and ns2 on their own tracks
set edge [expr {-$nring_x - 0.8}]
set y_vgn 8.0
via1 -$vertical_vgn $y_vgn
rect metal2 $edge [expr {$y_vgn - 0.3}] -$vertical_vgn [expr {$y_vgn + 0.3}]
rect metal2 $edge [expr {$track_nd2 - 0.3}] -$vertical_nd2 [expr {$track_nd2 + 0.3}]
rect metal2 $edge [expr {$track_ns2 - 0.3}] -$vertical_ns2 [expr {$track_ns2 + 0.3}]
foreach {net y} [list vgn $y_vgn nd2 $track_nd2 ns2 $track_ns2] {
    pin $net metal2 $edge [expr {$y - 0.3}] [expr {$edge + 0.6}] [expr {$y + 0.3}]
}
pin vssa metal1 $edge -5.3 [expr {-$nring_x}] -4.7
pin vdda metal1 [expr {-$pring_x - 0.8}] $prow_y [expr {-$pring_x}] [expr {$prow_y + 0.6}]
pin vbp metal1 -0.3 [expr {$prow_y + 1.025}] 0.3 [expr {$prow_y + 1.455}]
set track_left [expr {$p0 + $pitch_p - 2.4}]
foreach net {ua ub uc ud} {
    set y [expr {$prow_y + [dict get $tracks $net]}]
    pin $net metal2 $track_left [expr {$y - 0.25}] [expr {$track_left + 0.5}] [expr {$y + 0.25}]
}

finish ptat_core
