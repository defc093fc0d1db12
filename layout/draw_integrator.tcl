# run from the project root by layout/layout.mk, sizes in um, origin on the ota axis at the tail row

source layout/primitives.tcl

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# p-tap bar in diffusion, li and met1, one contact row along its middle
proc tap_bar {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect psc [expr {$x1 + 0.23}] [expr {$y - 0.17}] [expr {$x2 - 0.23}] [expr {$y + 0.17}]
    rect viali [expr {$x1 + 0.23}] [expr {$y - 0.17}] [expr {$x2 - 0.23}] [expr {$y + 0.17}]
}

start integrator

set tail [device sky130_fd_pr__nfet_01v8 {w 2 l 4 nf 5 guard 0 topc 0 botc 1 full_metal 1}]
set pair [device sky130_fd_pr__nfet_01v8 {w 4 l 3 nf 6 guard 0 topc 1 botc 0 full_metal 1}]
set mirror [device sky130_fd_pr__pfet_01v8_lvt {w 0.5 l 4 nf 6 guard 0 topc 0 botc 1 full_metal 1}]
set reset_n [device sky130_fd_pr__nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set reset_p [device sky130_fd_pr__pfet_01v8_lvt {w 2 l 0.35 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set unit [device sky130_fd_pr__cap_mim_m3_1 {w 23.5 l 23.5}]
set load [device sky130_fd_pr__cap_mim_m3_1 {w 14 l 14}]

# rows and tracks
set y_pair 6.3
set y_mirror 12.6
set levels [dict create vssa 2.0 tail 2.8 vint 3.6 vcm 9.2 ota_in 10.0 vint_top 14.7]
proc level {net} {
    dict get $::levels $net
}
set x_vint 14.0
set x_switch 16.5
set x_vg 17.7
set y_vg 10.0

# tail: dummy, xm5, xm6, xm7, dummy, gate pads below
place $tail 0 0
foreach stripe {-10.725 -6.435 -2.145 2.145 6.435 10.725} net {vssa vssa tail vssa tail vssa} {
    riser $stripe 1.0 [level $net]
}
rect metal1 -6.27 -1.235 6.27 -1.005
rect metal1 -10.84 -1.235 -10.45 -0.7
rect metal1 10.45 -1.235 10.84 -0.7
tap_bar -16.5 -2.9 12.5 -2.1

# input pair: dummy, xm2, xm1, xm1, xm2, dummy in one diffusion, gate pads above
place $pair 0 $y_pair
foreach stripe {-9.87 -6.58 -3.29 3.29 6.58 9.87} net {vssa vint tail tail vint vssa} {
    riser $stripe [expr {$y_pair - 1.9}] [level $net]
}
foreach finger {-4.935 4.935} {
    riser $finger [expr {$y_pair + 2.1}] [level ota_in]
}
foreach finger {-1.645 1.645} {
    riser $finger [expr {$y_pair + 2.1}] [level vcm]
}
rect metal1 -9.985 [expr {$y_pair + 1.5}] -9.6 [expr {$y_pair + 2.235}]
rect metal1 9.6 [expr {$y_pair + 1.5}] 9.985 [expr {$y_pair + 2.235}]

# mirror: dummy, xm4, xm3, xm3, xm4, dummy, gate pads below and xm3's drain tied to them
place $mirror 0 $y_mirror
foreach stripe {-12.87 -4.29 4.29 12.87} {
    rect metal1 [expr {$stripe - 0.115}] [expr {$y_mirror + 0.3}] [expr {$stripe + 0.115}] 15.3
}
foreach stripe {-8.58 8.58} {
    riser $stripe [expr {$y_mirror + 0.3}] [level vint_top]
}
set bar_low [expr {$y_mirror - 0.505}]
set bar_high [expr {$y_mirror - 0.275}]
rect metal1 -8.415 $bar_low 8.415 $bar_high
rect metal1 -0.115 $bar_low 0.115 [expr {$y_mirror + 0.1}]
rect metal1 -12.985 $bar_low -12.6 [expr {$y_mirror + 0.1}]
rect metal1 12.6 $bar_low 12.985 [expr {$y_mirror + 0.1}]

# mir in met3 from the pair's centre stripe straight up to the mirror gates
set y_bar [expr {($bar_low + $bar_high) / 2.0}]
via1 0 $y_pair
via2 0 $y_pair
via1 0 $y_bar
via2 0 $y_bar
rect metal3 -0.3 $y_pair 0.3 $y_bar

# reset switch, drains on the left towards vint, sources on the right towards vg
place $reset_n $x_switch $y_pair
riser [expr {$x_switch - 0.22}] [expr {$y_pair - 0.5}] [expr {$y_pair - 1.3}]
via1 [expr {$x_switch + 0.22}] [expr {$y_pair + 0.145}]
rect metal1 [expr {$x_switch - 0.145}] [expr {$y_pair + 0.505}] [expr {$x_switch + 0.145}] [expr {$y_pair + 1.1}]

set y_reset_p 13.45
place $reset_p $x_switch $y_reset_p
via1 [expr {$x_switch - 0.32}] [expr {$y_reset_p - 0.75}]
via1 [expr {$x_switch + 0.32}] [expr {$y_reset_p + 0.35}]
rect metal1 [expr {$x_switch - 0.155}] [expr {$y_reset_p + 1.025}] [expr {$x_switch + 0.155}] [expr {$y_reset_p + 1.45}]

# ota tracks
track [level vssa] -16.5 11.0
via1 -16.1 [level vssa]
track [level tail] -3.5 6.65
track [level vint] -6.8 14.3
track [level vcm] -12.4 1.85
track [level ota_in] -5.15 16.6
track [level vint_top] -8.8 14.3

# vint spine in met3, joined to the cint bottom plates
rect metal3 [expr {$x_vint - 0.3}] [expr {[level vint] - 0.3}] [expr {$x_vint + 0.3}] 19.2
foreach y [list [level vint] [expr {$y_pair - 1.3}] [expr {$y_reset_p - 0.75}] [level vint_top]] {
    via2 $x_vint $y
}
track [expr {$y_pair - 1.3}] $x_vint [expr {$x_switch - 0.02}]
track [expr {$y_reset_p - 0.75}] $x_vint [expr {$x_switch - 0.12}]
rect metal3 [expr {$x_vint - 0.3}] [expr {[level vint] - 0.3}] 20.0 [expr {[level vint] + 0.3}]

# vg from the switch sources to the cint top plates
rect metal2 [expr {$x_vg - 0.2}] [expr {$y_pair + 0.145 - 0.2}] [expr {$x_vg + 0.2}] [expr {$y_reset_p + 0.55}]
track [expr {$y_pair + 0.145}] [expr {$x_switch + 0.02}] [expr {$x_vg + 0.2}]
track [expr {$y_reset_p + 0.35}] [expr {$x_switch + 0.12}] [expr {$x_vg + 0.2}]
via2 $x_vg $y_vg
via3 $x_vg $y_vg

ring nsd nsc -14.6 10.8 18.8 16.0 0.8
rect nwell -15.0 10.4 19.2 16.4

# cint halves side by side, xc1a and xc1b left, xc2a and xc2b right.
# One met3 sheet joins the bottom plates. The top plates meet in met4 in the gap
# between the rows, which the bottom plate contacts of the left column leave free.
set columns {32.0 58.0}
set rows {-2.5 22.5}
foreach x $columns {
    foreach y $rows {
        place $unit $x $y
    }
}
rect metal3 19.32 -14.45 70.68 34.45
foreach x $columns {
    rect metal4 [expr {$x - 10.0}] [expr {$y_vg - 1.1}] [expr {$x + 8.0}] [expr {$y_vg + 1.1}]
}
rect metal4 [expr {$x_vg - 0.3}] [expr {$y_vg - 0.3}] 58.0 [expr {$y_vg + 0.3}]

# output load xc3, top plate on vint
set y_load 27.0
place $load 0 $y_load
rect metal4 -0.5 18.6 0.5 [expr {$y_load - 6.5}]
rect metal4 -0.5 18.6 [expr {$x_vint + 0.3}] 19.2
via3 $x_vint 18.9
rect metal3 -11.0 [expr {$y_load - 0.4}] -7.9 [expr {$y_load + 0.4}]
via2 -10.6 $y_load
track $y_load -16.5 -10.6
via1 -16.1 $y_load

ring psd psc -16.5 -16.0 72.2 36.0 0.8

# ports
pin vg metal2 [expr {$x_vg - 0.2}] 7.5 [expr {$x_vg + 0.2}] 8.1
pin ota_in metal2 16.0 [expr {[level ota_in] - 0.2}] 16.6 [expr {[level ota_in] + 0.2}]
pin vint metal3 [expr {$x_vint - 0.3}] 7.5 [expr {$x_vint + 0.3}] 8.1
pin vcm metal2 -12.4 [expr {[level vcm] - 0.2}] -11.8 [expr {[level vcm] + 0.2}]
pin int_rst metal1 [expr {$x_switch - 0.145}] [expr {$y_pair + 0.7}] [expr {$x_switch + 0.145}] [expr {$y_pair + 1.1}]
pin int_rst_b metal1 [expr {$x_switch - 0.155}] [expr {$y_reset_p + 1.05}] [expr {$x_switch + 0.155}] [expr {$y_reset_p + 1.45}]
pin vbn metal1 -0.5 -1.235 0.5 -1.005
pin vdda metal1 -14.6 13.0 -13.8 13.6
pin vssa metal1 -16.5 -8.0 -15.7 -7.4

finish integrator
