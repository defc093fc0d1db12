# run from the project root by layout/layout.mk, sizes in um, origin between xpc1 and xpc2

source layout/primitives.tcl

# met1 stripe extension from a device edge to a track, with its via
proc drop {x from y} {
    rect metal1 [expr {$x - 0.115}] [expr {min($from, $y)}] [expr {$x + 0.115}] [expr {max($from, $y)}]
    via1 $x $y
}

# vertical met1 strap with a via at every listed height
proc strap {x heights} {
    rect metal1 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
    foreach y $heights {
        via1 $x $y
    }
}

start ptat_mirror

set ring_left -7.4
set ring_right 10.6
set left_label -6.2

# pmos cascodes: dummy xpc1 xpc2 xpce dummy, sources on the left
set pcascode [device sky130_fd_pr__pfet_01v8_lvt {w 4 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set pitch 2.4
set stripe 0.645
set order {dummy pc1 pc2 pce dummy}

# tracks under the cascode row
set pvbp -3.0
set pc3 -3.8
set pvbn -4.6
set pc1 -5.4
set pc2 -6.2
set pvdda -7.0
set exit_y -7.9

set x_c3 7.4
set x_vbp 8.2
set x_vbpc 9.0
set x_vbn -5.2

set nets [dict create \
    pc1 [list c1 $pc1 vbnc $exit_y] \
    pc2 [list c2 $pc2 vbp $pvbp] \
    pce [list c3 $pc3 vbn $pvbn]]

foreach unit $order index {0 1 2 3 4} {
    set xc [expr {($index - 1.5) * $pitch}]
    place $pcascode $xc 0
    set left [expr {$xc - $stripe}]
    set right [expr {$xc + $stripe}]
    if {$unit eq "dummy"} {
        rect metal1 [expr {$xc - 0.76}] 1.7 [expr {$xc - 0.3}] 2.255
        rect metal1 [expr {$xc + 0.3}] 1.7 [expr {$xc + 0.76}] 2.255
        set outer [expr {$index == 0 ? $left : $right}]
        drop $outer -2.18 $pvdda
    } else {
        lassign [dict get $nets $unit] source_net source_y drain_net drain_y
        drop $left -2.18 $source_y
        drop $right -2.18 $drain_y
    }
}

# gate line of the three cascodes
set strip_y 2.14
rect metal1 [expr {-0.5 * $pitch - 0.48}] 2.025 [expr {1.5 * $pitch + 0.48}] 2.255
via1 [expr {-0.5 * $pitch}] $strip_y
span $strip_y [expr {-0.5 * $pitch}] $x_vbpc

# mirror unit xpe and the clamp xclp, gates at the bottom
set prow 5.2
set pmirror [device sky130_fd_pr__pfet_01v8_lvt {w 4 l 4 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set pclamp [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.5 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set x_pe 3.0
set x_clp -2.5
place $pmirror $x_pe $prow
place $pclamp $x_clp $prow

set above_c3 8.2
set above_vbp 9.0
set ring_top 10.6
set ring_bottom -9.4

drop [expr {$x_pe + 2.145}] [expr {$prow + 2.18}] $above_c3
rect metal1 [expr {$x_pe - 2.26}] [expr {$prow + 2.18}] [expr {$x_pe - 2.03}] [expr {$ring_top - 0.4}]
drop [expr {$x_clp + 0.395}] [expr {$prow + 0.39}] $above_vbp
rect metal1 [expr {$x_clp - 0.51}] [expr {$prow + 0.39}] [expr {$x_clp - 0.28}] [expr {$ring_top - 0.4}]
span $above_c3 [expr {$x_pe + 2.145}] $x_c3
span $above_vbp [expr {$x_clp + 0.395}] $x_vbp

set xpe_gate [expr {$prow - 2.14}]
via1 $x_pe $xpe_gate
span $xpe_gate $x_pe $x_vbp
set xclp_gate [expr {$prow - 0.35}]
via1 $x_clp $xclp_gate
span $xclp_gate $x_clp $left_label

# tracks under the cascodes
span $pvbp [expr {0.5 * $pitch + $stripe}] $x_vbp
span $pc3 [expr {1.5 * $pitch - $stripe}] $x_c3
span $pvbn $x_vbn [expr {1.5 * $pitch + $stripe}]
span $pc1 $left_label [expr {-0.5 * $pitch - $stripe}]
span $pc2 $left_label [expr {0.5 * $pitch - $stripe}]
span $pvdda [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}]
via1 [expr {$ring_left + 0.4}] $pvdda
via1 [expr {$ring_right - 0.4}] $pvdda

# rcp taps
set res_vbp -0.2
set res_vbpc 1.1

# side straps
strap $x_c3 [list $pc3 $above_c3]
strap $x_vbp [list $pvbp $xpe_gate $above_vbp $res_vbp]
strap $x_vbpc [list $strip_y $res_vbpc $exit_y]
strap $x_vbn [list $pvbn $exit_y]

ring nsd nsc $ring_left $ring_bottom $ring_right $ring_top 0.8
rect nwell [expr {$ring_left - 0.4}] [expr {$ring_bottom - 0.4}] [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]

# nmos cascode pair: dummy xnc1 xnc2 dummy, sources on the left
set ncascode [device sky130_fd_pr__nfet_01v8 {w 4 l 1 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set nrow -14.8
set nvbn [expr {$nrow - 3.0}]
set nvbpc [expr {$nrow - 3.8}]
set nvgn [expr {$nrow - 4.6}]
set nnd2 [expr {$nrow - 5.4}]
set nvssa [expr {$nrow - 6.2}]
set nbottom [expr {$nrow - 2.155}]

foreach unit {dummy nc1 nc2 dummy} index {0 1 2 3} {
    set xc [expr {($index - 1.5) * $pitch}]
    place $ncascode $xc $nrow
    set left [expr {$xc - $stripe}]
    set right [expr {$xc + $stripe}]
    switch $unit {
        dummy {
            rect metal1 [expr {$xc - 0.76}] [expr {$nrow + 1.7}] [expr {$xc - 0.3}] [expr {$nrow + 2.235}]
            rect metal1 [expr {$xc + 0.3}] [expr {$nrow + 1.7}] [expr {$xc + 0.76}] [expr {$nrow + 2.235}]
            drop [expr {$index == 0 ? $left : $right}] $nbottom $nvssa
        }
        nc1 {
            drop $left $nbottom $nvgn
            rect metal1 [expr {$right - 0.115}] [expr {$nrow + 1.7}] [expr {$right + 0.115}] [expr {$nrow + 2.235}]
        }
        nc2 {
            drop $left $nbottom $nnd2
            drop $right $nbottom $nvbpc
        }
    }
}

# gate line of the pair, fed from xpc1's drain above
set vbnc_x [expr {-0.5 * $pitch + $stripe}]
rect metal1 [expr {-0.5 * $pitch - 0.48}] [expr {$nrow + 2.005}] [expr {0.5 * $pitch + 0.48}] [expr {$nrow + 2.235}]
via1 $vbnc_x [expr {$nrow + 2.12}]
rect metal2 [expr {$vbnc_x - 0.2}] [expr {$nrow + 2.12}] [expr {$vbnc_x + 0.2}] $exit_y

# vbn and vbpc come down from the pmos straps in met2
rect metal2 [expr {$x_vbn - 0.2}] [expr {$nvbn - 0.2}] [expr {$x_vbn + 0.2}] $exit_y
rect metal2 [expr {$x_vbpc - 0.2}] [expr {$nvbpc - 0.2}] [expr {$x_vbpc + 0.2}] $exit_y

# reference xnref and the clamps, gates at the bottom
set drow [expr {$nrow - 8.0}]
set nref [device sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set nclamp [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set x_ref -2.6
set x_clr 1.42
set x_cln 3.22
place $nref $x_ref $drow
place $nclamp $x_clr $drow
place $nclamp $x_cln $drow

drop [expr {$x_ref - 2.145}] [expr {$drow + 1.155}] $nvssa
drop [expr {$x_ref + 2.145}] [expr {$drow + 1.155}] $nvbn
rect metal1 [expr {$x_ref + 1.0}] [expr {$drow - 1.235}] [expr {$x_ref + 2.26}] [expr {$drow - 0.7}]
drop [expr {$x_clr - 0.22}] [expr {$drow + 0.365}] $nvbn
drop [expr {$x_clr + 0.22}] [expr {$drow + 0.365}] $nvssa
drop [expr {$x_cln - 0.22}] [expr {$drow + 0.365}] $nvgn
drop [expr {$x_cln + 0.22}] [expr {$drow + 0.365}] $nvssa

set clamp_gate [expr {$drow - 0.33}]
rect metal1 [expr {$x_clr - 0.145}] [expr {$drow - 0.445}] [expr {$x_cln + 0.145}] [expr {$drow - 0.215}]
via1 [expr {($x_clr + $x_cln) / 2.0}] $clamp_gate
span $clamp_gate [expr {($x_clr + $x_cln) / 2.0}] $left_label

span $nvbn $x_vbn [expr {$x_clr - 0.22}]
span $nvbpc [expr {0.5 * $pitch + $stripe}] $x_vbpc
span $nvgn $left_label [expr {$x_cln - 0.22}]
span $nnd2 $left_label [expr {0.5 * $pitch - $stripe}]
span $nvssa [expr {$ring_left + 0.4}] [expr {$ring_right - 0.4}]
via1 [expr {$ring_left + 0.4}] $nvssa
via1 [expr {$ring_right - 0.4}] $nvssa

set nring_top -11.0
set nring_bottom [expr {$drow - 2.6}]
ring psd psc $ring_left $nring_bottom $ring_right $nring_top 0.8

# rcp: 24 units of 19.07 um in series, both ends at the top; each unit's
# heads add 0.9 kohm, so 24 of them make the 478 kohm of one 480 um body
set res_unit [device sky130_fd_pr__res_high_po_0p35 {w 0.35 l 19.07 nx 1 m 1 guard 0 full_metal 1}]
set res_count 24
set res_pitch 0.83
set res_y -10.5
set res_x0 13.8
set head_low 9.48
set head_high 11.585

for {set index 0} {$index < $res_count} {incr index} {
    place $res_unit [expr {$res_x0 + $index * $res_pitch}] $res_y
}
for {set index 0} {$index < $res_count - 1} {incr index} {
    set x [expr {$res_x0 + $index * $res_pitch}]
    if {$index % 2 == 0} {
        set y1 [expr {$res_y - $head_high}]; set y2 [expr {$res_y - $head_low}]
    } else {
        set y1 [expr {$res_y + $head_low}]; set y2 [expr {$res_y + $head_high}]
    }
    rect metal1 [expr {$x - 0.125}] $y1 [expr {$x + $res_pitch + 0.125}] $y2
}
set res_x1 [expr {$res_x0 + ($res_count - 1) * $res_pitch}]
via1 $res_x0 $res_vbp
via1 $res_x1 $res_vbpc
span $res_vbp $x_vbp $res_x0
span $res_vbpc $x_vbpc $res_x1

set rring_left 12.0
set rring_right [expr {$res_x1 + 1.8}]
set rring_top [expr {$res_y + $head_high + 1.8}]
set rring_bottom [expr {$res_y - $head_high - 1.8}]
ring psd psc $rring_left $rring_bottom $rring_right $rring_top 0.8
rect metal1 $ring_right [expr {$nring_bottom + 1.0}] $rring_left [expr {$nring_bottom + 1.8}]

# ports
set gap_y -10.2
pin vbp metal1 [expr {$x_vbp - 0.2}] 4.0 [expr {$x_vbp + 0.2}] 4.4
pin vbpc metal1 [expr {$x_vbpc - 0.2}] -5.0 [expr {$x_vbpc + 0.2}] -4.6
pin vbnc metal2 [expr {$vbnc_x - 0.2}] [expr {$gap_y - 0.2}] [expr {$vbnc_x + 0.2}] [expr {$gap_y + 0.2}]
pin vbn metal2 [expr {$x_vbn - 0.2}] [expr {$gap_y - 0.2}] [expr {$x_vbn + 0.2}] [expr {$gap_y + 0.2}]
pin c1 metal2 [expr {$left_label - 0.2}] [expr {$pc1 - 0.2}] [expr {$left_label + 0.2}] [expr {$pc1 + 0.2}]
pin c2 metal2 [expr {$left_label - 0.2}] [expr {$pc2 - 0.2}] [expr {$left_label + 0.2}] [expr {$pc2 + 0.2}]
pin afe_on metal2 [expr {$left_label - 0.2}] [expr {$xclp_gate - 0.2}] [expr {$left_label + 0.2}] [expr {$xclp_gate + 0.2}]
pin vgn metal2 [expr {$left_label - 0.2}] [expr {$nvgn - 0.2}] [expr {$left_label + 0.2}] [expr {$nvgn + 0.2}]
pin nd2 metal2 [expr {$left_label - 0.2}] [expr {$nnd2 - 0.2}] [expr {$left_label + 0.2}] [expr {$nnd2 + 0.2}]
pin afe_on_b metal2 [expr {$left_label - 0.2}] [expr {$clamp_gate - 0.2}] [expr {$left_label + 0.2}] [expr {$clamp_gate + 0.2}]
pin vdda metal1 $ring_left 0.0 [expr {$ring_left + 0.8}] 0.6
pin vssa metal1 $ring_left [expr {$nrow - 0.3}] [expr {$ring_left + 0.8}] [expr {$nrow + 0.3}]

finish ptat_mirror
