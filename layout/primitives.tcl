# drawing primitives that every leaf script in layout/ sources; sizes in um.
# It draws nothing of its own: a script calls start, places its devices,
# wires and rings with the procs below, and ends with finish.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# met1 to met2 via with the enclosures of both layers
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# met1 strap from a source or drain stripe (or a gate pad) to its met2 track
proc riser {x from to} {
    set end [expr {$to > $from ? $to + 0.2 : $to - 0.2}]
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $end)}] [expr {$x + 0.115}] [expr {max($from, $end)}]
    via1 $x $to
}

# met2 track between x1 and x2
proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# met2 track over x1 to x2 in either order, with 0.2 um past each end
proc span {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# a port label; finish checks every pin against the metal above it
set pins {}
proc pin {name layer x1 y1 x2 y2} {
    lappend ::pins [list $name $layer $x1 $y1 $x2 $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# one device from the kit's generator, kept as a cell definition to place.
# The generator clamps a value out of its range with only a message (a mim
# side over 30 um is drawn at 30), so any value drawn otherwise than asked
# stops the script and deletes the cell's gds.
proc device {type parameters} {
    box 0um 0um 0um 0um
    set instance [magic::gencell_create $type sky130 $parameters]
    set def [instance list celldef $instance]
    set drawn [cellname property $def parameters]
    select cell $instance
    delete
    dict for {key asked} $parameters {
        set got [expr {[dict exists $drawn $key] ? [dict get $drawn $key] : "nothing"}]
        if {[string is double -strict $asked] && [string is double -strict $got]} {
            set same [expr {abs($asked - $got) < 1e-6}]
        } else {
            set same [expr {$asked eq $got}]
        }
        if {!$same} {
            set cell [cellname list self]
            puts stderr "$cell: $type drawn with $key $got for $key $asked"
            file delete build/gds/$cell.gds
            exit 1
        }
    }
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

# names of the pins that lie under another net's metal on the layer above,
# where a parent's via onto the pin would short the two nets
proc covered_pins {} {
    set above [dict create locali metal1 metal1 metal2 metal2 metal3 metal3 metal4 metal4 metal5]
    set covered {}
    foreach pin $::pins {
        lassign $pin name layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        select clear
        select area [dict get $above $layer]
        set nets [getnode]
        select clear
        foreach net $nets {
            if {$net ne $name} {
                lappend covered "$name under $net"
            }
        }
    }
    return $covered
}

proc start {cell} {
    snap internal
    cellname create $cell
    load $cell
}

# exits 1 on a pin under another net's metal or on a rule error, where the
# gds is deleted again. The gds is written before the full rule check,
# because that check drops rpm (86/20) from any later gds write.
proc finish {cell} {
    set out build/gds/$cell.gds
    set covered [covered_pins]
    if {[llength $covered] > 0} {
        puts stderr "$cell: [llength $covered] pins under another net's metal: [join $covered {, }]"
        exit 1
    }

    file mkdir [file dirname $out]
    select top cell
    gds write $out

    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts stderr "$cell: $errors drc errors"
        foreach {why boxes} [drc listall why] {
            puts stderr "  $why: [llength $boxes]"
        }
        file delete $out
        exit 1
    }

    units microns
    puts "$cell: [box width] x [box height] um written to $out"
    quit -noprompt
}
