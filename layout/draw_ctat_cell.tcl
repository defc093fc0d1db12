# run from the project root by layout/layout.mk, sizes in um, origin on the mirror's axis at mc's centre line

set out build/gds/ctat_cell.gds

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

# met1 strap from a source or drain stripe (or a gate pad) to its met2 track
proc riser {x from to} {
    set end [expr {$to > $from ? $to + 0.2 : $to - 0.2}]
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $end)}] [expr {$x + 0.115}] [expr {max($from, $end)}]
    via1 $x $to
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

snap internal
cellname create ctat_cell
load ctat_cell

# nmos row: xcc, dummy, mc in five fingers, dummy, xmf
set mc [device sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 5 guard 0 topc 1 botc 0 full_metal 1}]
set mc_dummy [device sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set follower [device sky130_fd_pr__nfet_01v8_lvt {w 4 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set compensation [device sky130_fd_pr__nfet_01v8 {w 7 l 7 nf 1 guard 0 topc 1 botc 0 full_metal 1}]

# places and track levels
set x_cc -15.225
set y_cc -0.12
set x_mc -5.085
set x_mf 2.055
set y_mf 3.7
set y_vssa -3.5
set y_md 3.5
set y_g 5.205
set x_md -18.645
set x_vcg [expr {$x_mf + 0.645}]

place $mc $x_mc 0
rect metal1 [expr {$x_mc - 3.06}] 5.005 [expr {$x_mc + 3.06}] 5.405
foreach finger {-2.58 -1.29 0 1.29 2.58} {
    via1 [expr {$x_mc + $finger}] $y_g
}
foreach stripe {-3.225 -1.935 -0.645 0.645 1.935 3.225} net {md vssa md vssa md vssa} {
    via1 [expr {$x_mc + $stripe}] [set y_$net]
}

# row end dummies, every terminal on vssa, gate tied to the outer stripe
foreach side {-1 1} {
    set xc [expr {$x_mc + $side * 4.76}]
    place $mc_dummy $xc 0
    via1 [expr {$xc - 0.645}] $y_vssa
    via1 [expr {$xc + 0.645}] $y_vssa
    set inner [expr {$xc + $side * 0.4}]
    set outer [expr {$xc + $side * 0.76}]
    rect metal1 [expr {min($inner, $outer)}] 4.7 [expr {max($inner, $outer)}] 5.235
}

# compensation capacitor, gate on md
place $compensation $x_cc $y_cc
via1 [expr {$x_cc - 3.645}] $y_vssa
via1 [expr {$x_cc + 3.645}] $y_vssa
via1 $x_cc $y_md

# follower raised so that its source meets the g track
place $follower $x_mf $y_mf
via1 [expr {$x_mf - 0.645}] $y_g
via1 $x_vcg 3.0
rect metal1 [expr {$x_mf - 0.48}] 5.705 [expr {$x_mf + 0.48}] 6.4

track $y_vssa -20.8 4.7
track $y_md [expr {$x_md - 0.2}] [expr {$x_mc + 2.135}]
track $y_g [expr {$x_mc - 3.06}] [expr {$x_mf - 0.445}]
via1 -20.4 $y_vssa
via1 4.3 $y_vssa

ring psd psc -20.8 -6.8 4.7 7.8 0.8

# pmos, lower row flipped so that its gates face down and its stripes rise into the track band
set pbias [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 8 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set switch [device sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 4 guard 0 topc 0 botc 1 full_metal 1}]
set switch_dummy [device sky130_fd_pr__pfet_01v8_lvt {w 1 l 0.35 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set cascode [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 2 guard 0 topc 0 botc 1 full_metal 1}]
set cascode_dummy [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set clamp [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set mirror [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 8 nf 4 guard 0 topc 1 botc 0 full_metal 1}]
set mirror_dummy [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]

# every lower device has its diffusion bottom at 12.8 and its gate pad at 12.365 to 12.595
set pad_low 12.365
set pad_high 12.595
set y_wide 13.62
set y_narrow 13.12
set y_clamp 12.83
set y_mirror 21.48
set tracks [dict create vcg 15.4 ic 16.1 k2 16.8 k1 17.5 vdda 18.2 hb 18.9 ha 19.6]
proc level {net} {
    dict get $::tracks $net
}

# bias source of md, drain straight down to the nmos row
set x_pbias -14.5
place $pbias $x_pbias $y_wide
via1 $x_md 13.8
riser [expr {$x_pbias + 4.145}] $y_wide [level vdda]
rect metal2 [expr {$x_md - 0.2}] [expr {$y_md - 0.2}] [expr {$x_md + 0.2}] 14.0

# chop switches in one diffusion: k1 ha k2 hb k1, gates chop chop_b chop chop_b
set x_switch -4.15
place $switch $x_switch $y_narrow
foreach stripe {-1.28 -0.64 0 0.64 1.28} net {k1 ha k2 hb k1} {
    riser [expr {$x_switch + $stripe}] $y_narrow [level $net]
}
set y_chop 11.85
set y_chop_b 11.25
foreach finger {-0.96 -0.32 0.32 0.96} net {chop chop_b chop chop_b} {
    riser [expr {$x_switch + $finger}] 12.48 [set y_$net]
}
track $y_chop [expr {$x_switch - 1.16}] [expr {$x_switch + 0.52}]
track $y_chop_b [expr {$x_switch - 0.52}] [expr {$x_switch + 1.16}]

foreach side {-1 1} {
    set xc [expr {$x_switch + $side * 2.39}]
    place $switch_dummy $xc $y_narrow
    riser [expr {$xc - 0.32}] $y_narrow [level vdda]
    riser [expr {$xc + 0.32}] $y_narrow [level vdda]
    set inner [expr {$xc + $side * 0.075}]
    set outer [expr {$xc + $side * 0.435}]
    rect metal1 [expr {min($inner, $outer)}] $pad_low [expr {max($inner, $outer)}] 13.0
}

# cascodes side by side, same orientation
set x_kd 4.615
set x_ko 8.085
place $cascode $x_kd $y_wide
place $cascode $x_ko $y_wide
foreach stripe {-1.29 0 1.29} kd {k1 vcg k1} ko {k2 ic k2} {
    riser [expr {$x_kd + $stripe}] $y_wide [level $kd]
    riser [expr {$x_ko + $stripe}] $y_wide [level $ko]
}
rect metal1 [expr {$x_kd - 1.125}] 12.165 [expr {$x_ko + 1.125}] $pad_high

foreach xc {1.79 10.91} side {-1 1} {
    place $cascode_dummy $xc $y_wide
    riser [expr {$xc - 0.645}] $y_wide [level vdda]
    riser [expr {$xc + 0.645}] $y_wide [level vdda]
    set inner [expr {$xc + $side * 0.4}]
    set outer [expr {$xc + $side * 0.76}]
    rect metal1 [expr {min($inner, $outer)}] $pad_low [expr {max($inner, $outer)}] 13.0
}

# clamp, standard vt, kept clear of the lvt markers
set x_clamp 13.5
place $clamp $x_clamp $y_clamp
riser [expr {$x_clamp - 0.395}] 12.98 [level vdda]
riser [expr {$x_clamp + 0.395}] 12.98 [level vcg]
rect metal1 [expr {$x_clamp - 0.2}] 11.6 [expr {$x_clamp + 0.2}] $pad_high

# mirror halves a b b a on a shared gate, stripes ha vdda hb vdda ha. Its dummies are
# drawn at l 1, not 8, to save width; they only give the end fingers their neighbours.
place $mirror 0 $y_mirror
foreach stripe {-16.58 -8.29 0 8.29 16.58} net {ha vdda hb vdda ha} {
    riser $stripe $y_mirror [level $net]
}
rect metal1 -16.415 22.505 16.415 22.935

foreach side {-1 1} {
    set xc [expr {$side * 18.115}]
    place $mirror_dummy $xc $y_mirror
    riser [expr {$xc - 0.645}] $y_mirror [level vdda]
    riser [expr {$xc + 0.645}] $y_mirror [level vdda]
    set inner [expr {$xc + $side * 0.4}]
    set outer [expr {$xc + $side * 0.76}]
    rect metal1 [expr {min($inner, $outer)}] 22.1 [expr {max($inner, $outer)}] 22.735
}

# vcg: mirror gate over the right dummy, down the side to its track, then down to the follower
via1 16.2 22.72
rect metal2 16.0 22.56 19.8 22.88
via1 19.6 22.72
rect metal1 19.45 15.2 19.75 22.92
via1 19.6 [level vcg]
rect metal2 [expr {$x_vcg - 0.2}] 2.8 [expr {$x_vcg + 0.2}] [expr {[level vcg] + 0.2}]

# band tracks
track [level ha] -16.78 16.78
track [level hb] [expr {$x_switch + 0.44}] 0.2
track [level vdda] -20.8 21.1
track [level k1] [expr {$x_switch - 1.48}] [expr {$x_kd + 1.49}]
track [level k2] [expr {$x_switch - 0.2}] [expr {$x_ko + 1.49}]
track [level ic] 7.6 9.0
track [level vcg] [expr {$x_vcg - 0.2}] 19.8
via1 -20.4 [level vdda]
via1 20.7 [level vdda]

ring nsd nsc -20.8 9.7 21.1 24.4 0.8
rect nwell -21.2 9.3 21.5 24.8

# ports
pin vssa metal1 -20.8 0 -20.0 0.6
pin vdda metal1 -20.8 20.0 -20.0 20.6
pin g metal1 [expr {$x_mc - 2.0}] 5.005 [expr {$x_mc - 1.6}] 5.405
pin md metal2 [expr {$x_md - 0.2}] 8.4 [expr {$x_md + 0.2}] 9.0
pin mg metal1 [expr {$x_mf - 0.3}] 6.0 [expr {$x_mf + 0.3}] 6.4
pin vcg metal2 [expr {$x_vcg - 0.2}] 8.4 [expr {$x_vcg + 0.2}] 9.0
pin ic metal2 8.4 [expr {[level ic] - 0.2}] 9.0 [expr {[level ic] + 0.2}]
pin vbp metal1 [expr {$x_pbias - 0.3}] $pad_low [expr {$x_pbias + 0.3}] $pad_high
pin vbpc metal1 [expr {($x_kd + $x_ko) / 2.0 - 0.3}] 12.165 [expr {($x_kd + $x_ko) / 2.0 + 0.3}] $pad_high
pin afe_on metal1 [expr {$x_clamp - 0.2}] 11.6 [expr {$x_clamp + 0.2}] 12.0
pin chop metal2 [expr {$x_switch - 1.16}] [expr {$y_chop - 0.2}] [expr {$x_switch - 0.76}] [expr {$y_chop + 0.2}]
pin chop_b metal2 [expr {$x_switch + 0.76}] [expr {$y_chop_b - 0.2}] [expr {$x_switch + 1.16}] [expr {$y_chop_b + 0.2}]

# magic's own rule check before writing
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
if {$errors > 0} {
    puts stderr "ctat_cell: $errors drc errors"
    foreach {why boxes} [drc listall why] {
        puts stderr "  $why: [llength $boxes]"
    }
    exit 1
}

file mkdir [file dirname $out]
gds write $out
units microns
puts "ctat_cell: [box width] x [box height] um written to $out"
quit -noprompt
