# run from the project root by layout/layout.mk, sizes in um, origin on the vg and dump track midway between the steering pairs

source layout/primitives.tcl

# one steering pair: the same switch cell placed twice in one orientation, the
# switch node on the inner stripes and fed at x = 0, vg and dump on the outer ones
proc steering {switch y stripe pad bridge via feed gates} {
    set outer 1.12
    set x [expr {$outer - $stripe}]
    foreach sign {-1 1} gate $gates {
        set xc [expr {$sign * $x}]
        place $switch $xc $y
        via1 [expr {$sign * $outer}] [expr {$y + $via}]
        via1 $xc [expr {$y + $pad}]
        span [expr {$y + $pad}] $xc [expr {$sign * 2.2}]
        pin $gate metal2 [expr {min($sign * 2.0, $sign * 2.4)}] [expr {$y + $pad - 0.16}] \
            [expr {max($sign * 2.0, $sign * 2.4)}] [expr {$y + $pad + 0.16}]
    }
    set edge [expr {$x - $stripe + 0.115}]
    lassign $bridge low high
    rect metal1 -$edge [expr {$y + $low}] $edge [expr {$y + $high}]
    rect metal1 -0.15 [expr {min($y + $low, $feed)}] 0.15 [expr {max($y + $high, $feed)}]
}

start current_switch

set pswitch [device sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 0.35 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set nswitch [device sky130_fd_pr__nfet_01v8_lvt {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set pcascode [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 2 guard 0 topc 1 botc 0 full_metal 1}]
set pcascode_dummy [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set ncascode [device sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 2 guard 0 topc 0 botc 1 full_metal 1}]
set ncascode_dummy [device sky130_fd_pr__nfet_01v8 {w 2 l 1 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set chopper [device sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set mirror [device sky130_fd_pr__nfet_01v8 {w 1 l 8 nf 6 guard 0 topc 0 botc 1 full_metal 1}]

# rows
set y_pcascode 7.18
set y_pswitch 3.39
set y_nswitch -1.19
set y_ncascode -5.755
set y_chop -5.2
set y_mirror -12.2

# tracks
set y_kx 5.4
set y_ky 4.6
set y_ko_top -2.4
set y_kd_top -3.2
set y_ic -4.0
set y_ko -7.8
set y_kd -8.6
set y_hb -9.4
set y_ha -10.2
set y_vssa -11.0
set y_gate_link [expr {$y_mirror - 0.9}]

set x_cascode 3.2
set x_dummy_left -2.56
set x_dummy_right 5.76
set x_ko -3.9
set x_kd -4.5
set x_ic_side 26.0

set ring_left -27.3
set ring_right 27.3

# steering pairs, ix above and is below the vg and dump track
steering $pswitch $y_pswitch 0.32 0.45 {-0.27 0.03} -0.19 [expr {$y_pcascode - 1.18}] {ph1_b ph1}
steering $nswitch $y_nswitch 0.22 -0.43 {-0.055 0.245} 0.165 [expr {$y_ncascode + 1.155}] {phs phs_b}

# vg and dump, each a met2 column from a pmos switch to its nmos twin and out to the edge
foreach sign {-1 1} {
    set x [expr {$sign * 1.12}]
    rect metal2 [expr {$x - 0.2}] [expr {$y_nswitch + 0.165}] [expr {$x + 0.2}] [expr {$y_pswitch - 0.19}]
}
span 0 -1.12 [expr {$ring_left + 0.2}]
span 0 1.12 [expr {$ring_right - 0.2}]
pin vg metal2 $ring_left -0.2 [expr {$ring_left + 0.4}] 0.2
pin dump metal2 [expr {$ring_right - 0.4}] -0.2 $ring_right 0.2

# pmos cascodes side by side, xcx over the ix pair, gates up
place $pcascode 0 $y_pcascode
place $pcascode $x_cascode $y_pcascode
set pmos_bottom [expr {$y_pcascode - 1.18}]
riser -1.29 $pmos_bottom $y_kx
riser 1.29 $pmos_bottom $y_kx
riser [expr {$x_cascode - 1.29}] $pmos_bottom $y_ky
riser [expr {$x_cascode + 1.29}] $pmos_bottom $y_ky
span $y_kx -2.2 1.29
span $y_ky [expr {$x_cascode - 1.29}] [expr {$x_cascode + 1.29}]
set pmos_pad_low [expr {$y_pcascode + 1.025}]
set pmos_pad_high [expr {$y_pcascode + 1.255}]
rect metal1 -1.125 $pmos_pad_low [expr {$x_cascode + 1.125}] $pmos_pad_high

foreach xc [list $x_dummy_left $x_dummy_right] side {-1 1} {
    place $pcascode_dummy $xc $y_pcascode
    set inner [expr {$xc + $side * 0.4}]
    set outer [expr {$xc + $side * 0.76}]
    rect metal1 [expr {min($inner, $outer)}] [expr {$y_pcascode + 0.7}] [expr {max($inner, $outer)}] $pmos_pad_high
    rect metal1 [expr {$xc - 0.76}] [expr {$pmos_bottom - 0.3}] [expr {$xc + 0.76}] $pmos_bottom
}

# ic from xcy straight down to xcd, over the n-tap ring in met2
set ic_above 2.45
set ic_below 0.75
riser $x_cascode $pmos_bottom $ic_above
rect metal2 [expr {$x_cascode - 0.2}] $ic_below [expr {$x_cascode + 0.2}] $ic_above
via1 $x_cascode $ic_below
rect metal1 [expr {$x_cascode - 0.115}] [expr {$y_ncascode + 1.155}] [expr {$x_cascode + 0.115}] $ic_below

ring nsd nsc -4.55 1.2 7.75 9.6 0.8
rect nwell -4.95 0.8 8.15 10.0
foreach xc [list $x_dummy_left $x_dummy_right] side {-1 1} {
    set stripe [expr {$xc + $side * 0.645}]
    set edge [expr {$side < 0 ? -3.75 : 6.95}]
    rect metal1 [expr {min($stripe, $edge)}] [expr {$y_pcascode - 0.3}] [expr {max($stripe, $edge)}] [expr {$y_pcascode + 0.1}]
}

# nmos cascodes side by side, xco under the is pair, gates down
place $ncascode 0 $y_ncascode
place $ncascode $x_cascode $y_ncascode
set nmos_top [expr {$y_ncascode + 1.155}]
riser -1.29 $nmos_top $y_ko_top
riser 1.29 $nmos_top $y_ko_top
riser [expr {$x_cascode - 1.29}] $nmos_top $y_kd_top
riser [expr {$x_cascode + 1.29}] $nmos_top $y_kd_top
via1 $x_cascode $y_ic
span $y_ko_top $x_ko 1.29
span $y_kd_top $x_kd [expr {$x_cascode + 1.29}]
span $y_ic $x_cascode $x_ic_side
set nmos_pad_low [expr {$y_ncascode - 1.235}]
set nmos_pad_high [expr {$y_ncascode - 1.005}]
rect metal1 -1.125 $nmos_pad_low [expr {$x_cascode + 1.125}] $nmos_pad_high

foreach xc [list $x_dummy_left $x_dummy_right] side {-1 1} {
    place $ncascode_dummy $xc $y_ncascode
    set inner [expr {$xc + $side * 0.4}]
    set outer [expr {$xc + $side * 0.76}]
    rect metal1 [expr {min($inner, $outer)}] $nmos_pad_low [expr {max($inner, $outer)}] [expr {$y_ncascode - 0.7}]
    rect metal1 [expr {$xc - 0.76}] $nmos_top [expr {$xc + 0.76}] [expr {$nmos_top + 0.3}]
    riser [expr {$xc + $side * 0.645}] $nmos_pad_low $y_vssa
}

# kd and ko down past the row to the chop switches
via1 $x_ko $y_ko_top
riser $x_ko $y_ko_top $y_ko
via1 $x_kd $y_kd_top
riser $x_kd $y_kd_top $y_kd

# chop switches in one row between end dummies: hb|ko ko|ha ha|kd kd|hb
set chop_pitch 1.2
set x_chop -8.5
proc chop_x {index} {
    expr {$::x_chop + ($index - 2.5) * $::chop_pitch}
}
set chop_bottom [expr {$y_chop - 0.655}]
set y_chop_b_track $y_ko_top
set y_chop_track $y_kd_top
foreach index {0 1 2 3 4 5} nets {
    {} {hb ko} {ko ha} {ha kd} {kd hb} {}
} gate {
    {} chop_b chop chop_b chop {}
} {
    set xc [chop_x $index]
    place $chopper $xc $y_chop
    if {$gate eq ""} {
        rect metal1 [expr {$xc - 0.335}] [expr {$y_vssa - 0.2}] [expr {$xc + 0.335}] $chop_bottom
        via1 $xc $y_vssa
        rect metal1 [expr {$xc - 0.335}] [expr {$y_chop + 0.3}] [expr {$xc + 0.335}] [expr {$y_chop + 0.735}]
    } else {
        lassign $nets left right
        riser [expr {$xc - 0.22}] $chop_bottom [set y_$left]
        riser [expr {$xc + 0.22}] $chop_bottom [set y_$right]
        riser $xc [expr {$y_chop + 0.735}] [set y_${gate}_track]
    }
}
span $y_chop_b_track [chop_x 1] [chop_x 3]
span $y_chop_track [chop_x 2] [chop_x 4]
span $y_ko [expr {[chop_x 1] + 0.22}] $x_ko
span $y_kd [expr {[chop_x 3] + 0.22}] $x_kd
pin chop_b metal2 [expr {[chop_x 1] - 0.2}] [expr {$y_chop_b_track - 0.2}] [expr {[chop_x 1] + 0.2}] [expr {$y_chop_b_track + 0.2}]
pin chop metal2 [expr {[chop_x 4] - 0.2}] [expr {$y_chop_track - 0.2}] [expr {[chop_x 4] + 0.2}] [expr {$y_chop_track + 0.2}]

# sink halves a b b a in one diffusion with end dummies of l 8, stripes vssa ha vssa hb vssa ha vssa
place $mirror 0 $y_mirror
set mirror_top [expr {$y_mirror + 0.655}]
foreach stripe {-24.87 -16.58 -8.29 0 8.29 16.58 24.87} net {vssa ha vssa hb vssa ha vssa} {
    riser $stripe $mirror_top [set y_$net]
}
rect metal1 -16.415 [expr {$y_mirror - 0.735}] 16.415 [expr {$y_mirror - 0.505}]

# dummy gates tied to the end stripes
rect metal1 -24.985 [expr {$y_mirror - 0.735}] -24.645 [expr {$y_mirror - 0.345}]
rect metal1 24.645 [expr {$y_mirror - 0.735}] 24.985 [expr {$y_mirror - 0.345}]

# both halves carry tracks of the same length
span $y_ha -16.58 16.58
span $y_hb -16.58 16.58

# mirror gate to the ic track, under the right dummy and up the side
via1 16.0 $y_gate_link
rect metal2 16.0 [expr {$y_gate_link - 0.16}] $x_ic_side [expr {$y_gate_link + 0.16}]
via1 $x_ic_side $y_gate_link
riser $x_ic_side $y_gate_link $y_ic
pin ic metal2 25.0 [expr {$y_ic - 0.2}] 25.4 [expr {$y_ic + 0.2}]

span $y_vssa [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}]
via1 [expr {$ring_left + 0.4}] $y_vssa
via1 [expr {$ring_right - 0.4}] $y_vssa
ring psd psc $ring_left -14.6 $ring_right 11.2 0.8

# ports
pin vdda metal1 -4.55 5.0 -3.75 5.6
pin vssa metal1 $ring_left -6.0 [expr {$ring_left + 0.8}] -5.4
pin kx metal2 -2.4 [expr {$y_kx - 0.2}] -2.0 [expr {$y_kx + 0.2}]
pin ky metal2 [expr {$x_cascode + 1.09}] [expr {$y_ky - 0.2}] [expr {$x_cascode + 1.49}] [expr {$y_ky + 0.2}]
pin vbpc metal1 1.4 $pmos_pad_low 1.8 $pmos_pad_high
pin vbnc metal1 1.4 $nmos_pad_low 1.8 $nmos_pad_high

finish current_switch
