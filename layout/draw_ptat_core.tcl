# run from the project root by layout/layout.mk, sizes in um, origin at the centre of m1

set out build/gds/ptat_core.gds

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc device {type parameters} {
    box 0um 0um 0um 0um
    set instance [magic::gencell_create $type sky130 $parameters]
    set def [instance list celldef $instance]
    select cell $instance
    delete
    return $def
}

proc place {def x y} {
    box 0um 0um 0um 0um
    getcell $def child 0 0 parent ${x}um ${y}um
}

# tap ring: diffusion, li and met1 with contact rows in the middle
proc ring {diffusion contact x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    set inset [expr {$half - 0.17}]
    foreach side $sides {
        lassign $side a b c d
        set a [expr {$a + $inset}]; set b [expr {$b + $inset}]
        set c [expr {$c - $inset}]; set d [expr {$d - $inset}]
        rect $contact $a $b $c $d
        rect viali $a $b $c $d
    }
}

snap internal
cellname create ptat_core
load ptat_core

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
pin vgn metal1 [expr {-$vertical_vgn - 0.3}] -0.3 [expr {-$vertical_vgn + 0.3}] 0.3
pin nd2 metal1 [expr {-$vertical_nd2 - 0.3}] -0.3 [expr {-$vertical_nd2 + 0.3}] 0.3
pin ns2 metal1 [expr {-$vertical_ns2 - 0.3}] -0.3 [expr {-$vertical_ns2 + 0.3}] 0.3
pin vssa metal1 [expr {-$nring_x - 0.8}] -0.3 [expr {-$nring_x}] 0.3
pin vdda metal1 [expr {-$pring_x - 0.8}] $prow_y [expr {-$pring_x}] [expr {$prow_y + 0.6}]
pin vbp metal1 -0.3 [expr {$prow_y + 1.025}] 0.3 [expr {$prow_y + 1.455}]
set track_left [expr {$p0 + $pitch_p - 2.4}]
foreach net {ua ub uc ud} {
    set y [expr {$prow_y + [dict get $tracks $net]}]
    pin $net metal2 $track_left [expr {$y - 0.25}] [expr {$track_left + 0.5}] [expr {$y + 0.25}]
}

# magic's own rule check before writing
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts stderr "ptat_core: $errors drc errors"
    foreach {why boxes} [drc listall why] {
        puts stderr "  $why: [llength $boxes]"
    }
    exit 1
}

file mkdir [file dirname $out]
gds write $out
units microns
puts "ptat_core: [box width] x [box height] um written to $out"
quit -noprompt
