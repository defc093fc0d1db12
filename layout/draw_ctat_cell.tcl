# run from the project root by layout/layout.mk, sizes in um, origin on the mirror's axis at mc's centre line

source layout/primitives.tcl

start ctat_cell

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
set mirror [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 8 nf 6 guard 0 topc 1 botc 0 full_metal 1}]

# every lower device has its diffusion bottom at 12.8 and its gate pad at 12.365 to 12.595
set pad_low 12.365
set pad_high 12.595
set y_wide 13.62
set y_narrow 13.12
set y_clamp 12.83
set y_mirror 22.88
set tracks [dict create vcg 15.4 ic 16.1 vdda 16.8 k2 17.5 k1 18.2 vdda_mid 18.9 hb 19.6 ha 20.3 vdda_top 21.0]
proc level {net} {
    dict get $::tracks $net
}

# bias source of md, drain straight down to the nmos row
set x_pbias -14.5
place $pbias $x_pbias $y_wide
via1 $x_md 13.8
riser [expr {$x_pbias + 4.145}] $y_wide [level vdda]
rect metal2 [expr {$x_md - 0.2}] [expr {$y_md - 0.2}] [expr {$x_md + 0.2}] 14.0

# chop switches in one diffusion: hb k2 ha k1 hb, gates chop chop_b chop chop_b.
# hb takes the end stripes beside the dummies, as ha does in the mirror, so that
# both halves and both cascode sources carry the same wiring.
set x_switch -4.15
place $switch $x_switch $y_narrow
foreach stripe {-1.28 -0.64 0 0.64 1.28} net {hb k2 ha k1 hb} {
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

# mirror a b b a with end dummies of l 8 in one diffusion, stripes vdda ha vdda hb vdda ha vdda
place $mirror 0 $y_mirror
foreach stripe {-24.87 -16.58 -8.29 0 8.29 16.58 24.87} net {vdda_top ha vdda_top hb vdda_top ha vdda_top} {
    riser $stripe $y_mirror [level $net]
}
rect metal1 -16.415 23.905 16.415 24.335

# dummy gates tied to the end stripes
rect metal1 -24.985 23.5 -24.625 24.135
rect metal1 24.625 23.5 24.985 24.135

# vcg: mirror gate over the right dummy, down the side to its track, then down to the follower
via1 16.2 24.12
rect metal2 16.0 23.96 25.8 24.28
via1 25.6 24.12
rect metal1 25.45 15.2 25.75 24.32
via1 25.6 [level vcg]
rect metal2 [expr {$x_vcg - 0.2}] 2.8 [expr {$x_vcg + 0.2}] [expr {[level vcg] + 0.2}]

# band tracks. hb and k1 run further than their taps need, so that each pair
# lies side by side at equal length between two vdda tracks.
track [level ha] -16.78 16.78
track [level hb] -16.78 16.78
track [level k1] [expr {$x_switch - 1.48}] [expr {$x_ko + 1.49}]
track [level k2] [expr {$x_switch - 1.48}] [expr {$x_ko + 1.49}]
track [level ic] 7.6 9.0
track [level vcg] [expr {$x_vcg - 0.2}] 25.8
foreach net {vdda vdda_mid vdda_top} {
    track [level $net] -26.9 27.2
    via1 -26.5 [level $net]
    via1 26.8 [level $net]
}

ring nsd nsc -26.9 9.7 27.2 25.8 0.8
rect nwell -27.3 9.3 27.6 26.2

# ports
pin vssa metal1 -20.8 0 -20.0 0.6
pin vdda metal1 -26.9 20.0 -26.1 20.6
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

finish ctat_cell
