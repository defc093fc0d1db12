# run from the project root by layout/layout.mk, sizes in um, origin on the mirror axis at the input pair's centre

source layout/primitives.tcl

proc fill {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# vertical met1 as wide as a source or drain stripe
proc stripe {x y1 y2} {
    fill metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# vertical met1 as wide as a via, for gate risers and straps that carry vias
proc strap {x y1 y2} {
    fill metal1 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

proc run {y x1 x2} {
    fill metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# met2 over the lower side of the n-tap ring
proc jumper {x} {
    via1 $x $::y_below
    via1 $x $::y_above
    fill metal2 [expr {$x - 0.2}] $::y_below [expr {$x + 0.2}] $::y_above
}

proc place_turned {def x y} {
    box 0um 0um 0um 0um
    getcell $def 90 child 0 0 parent ${x}um ${y}um
}

start strongarm

# rows, tracks and rings
set y_pair 0
set y_tail 1.6
set y_vssa [expr {$y_tail + 0.395}]
set y_clkc_bar [expr {$y_tail + 0.86}]
set y_stack 2.7
set y_din 3.3
set y_lat 3.9
set y_nmos 4.6
set y_shield_low 4.5
set y_cross_low 5.1
set y_gates 5.6
set y_cross_high 5.7
set y_shield_high 6.3
set y_below 6.82
set y_above 8.4
set y_clkc 8.92
set y_pmos 9.7
set y_drains 10.7
set y_out 11.25
set y_top 12.45
set p_bottom -1.9
set n_bottom 7.2
set n_top 13.0

set pair [device sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 4 guard 0 topc 0 botc 1 full_metal 1}]
set tail [device sky130_fd_pr__nfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 1 full_metal 1}]
set ncross [device sky130_fd_pr__nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set pcross [device sky130_fd_pr__pfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set precharge [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set ninv [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.35 nf 1 guard 0 topc 1 botc 0 full_metal 1}]
set pinv [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35 nf 1 guard 0 topc 0 botc 1 full_metal 1}]
set nnand [device sky130_fd_pr__nfet_01v8 {w 0.42 l 0.35 nf 2 guard 0 topc 1 botc 0 full_metal 1}]
set pnand [device sky130_fd_pr__pfet_01v8 {w 0.42 l 0.35 nf 2 guard 0 topc 0 botc 1 full_metal 1}]
set stack_cap [device sky130_fd_pr__pfet_01v8 {w 1 l 1 nf 1 guard 0 topc 0 botc 1 full_metal 1}]

# input pair with end dummies in one diffusion: vssa dinp tail dinn vssa
place $pair 0 $y_pair
foreach side {-1 1} {
    set outer [expr {$side * 1.58}]
    fill metal1 $outer -0.735 [expr {$side * 0.955}] -0.505
    stripe $outer $p_bottom -0.345

    # gates straight down to the pins
    stripe [expr {$side * 0.395}] -1.3 -0.505
    via1 [expr {$side * 0.395}] -1.3
    fill metal2 [expr {$side * 0.195}] -1.6 [expr {$side * 0.595}] -1.14

    # first stage node steps out past the tail switch
    stripe [expr {$side * 0.79}] 0.655 1.03
    fill metal1 [expr {$side * 0.675}] 0.8 [expr {$side * 1.56}] 1.03
    strap [expr {$side * 1.4}] 0.8 $y_din
    via1 [expr {$side * 1.4}] $y_din
    stripe [expr {$side * 0.79}] $y_din [expr {$y_nmos - 0.405}]
}

# tail switch turned a quarter, so that its drain, source and both gate
# contacts lie symmetric about the axis, gate contacts joined above it
place_turned $tail 0 $y_tail
stripe 0 0.655 [expr {$y_tail - 0.28}]
foreach side {-1 1} {
    stripe [expr {$side * 0.775}] [expr {$y_tail - 0.23}] [expr {$y_clkc_bar + 0.115}]
    via1 [expr {$side * 2.3}] $y_vssa
    strap [expr {$side * 2.3}] $p_bottom $y_vssa
}
run $y_clkc_bar -0.89 0.89
via1 0 $y_vssa
span $y_vssa -2.3 2.3

# clkc up the axis and over the ring to the precharge gates
strap 0 [expr {$y_clkc_bar - 0.115}] $y_below
via1 0 $y_below
fill metal2 -0.2 $y_below 0.2 $y_clkc
span $y_clkc -4.0 4.0

# the latch nodes cross between two vdda shields, so that each sees the same neighbours
span $y_shield_low -5.5 5.5
span $y_shield_high -5.5 5.5
foreach side {-1 1} {
    set x [expr {$side * 2.5}]
    stripe $x [expr {$y_shield_low - 0.2}] $n_bottom
    via1 $x $y_shield_low
    via1 $x $y_shield_high
}

# one half at x times side, the left one holding latp, dinp and outp
proc half {side} {
    global y_stack y_din y_lat y_nmos y_cross_low y_cross_high y_gates y_below y_above y_clkc y_pmos
    global y_drains y_out y_top p_bottom n_top
    global ncross pcross precharge ninv pinv nnand pnand stack_cap
    set s $side

    # cross-coupled pair, one column each, gates joined over the ring
    set x [expr {$s * 1.01}]
    place $ncross $x $y_nmos
    place $pcross $x $y_pmos
    strap $x [expr {$y_nmos + 0.255}] $y_below
    strap $x $y_above [expr {$y_pmos - 0.275}]
    jumper $x

    # latch node: ncross drain, strap, pcross and precharge drains
    set drain [expr {$s * 1.23}]
    set lat [expr {$s * 1.75}]
    stripe $drain [expr {$y_lat - 0.2}] [expr {$y_nmos - 0.405}]
    via1 $drain $y_lat
    span $y_lat $drain $lat
    via1 $lat $y_lat
    strap $lat $y_lat $y_below
    jumper $lat
    strap $lat $y_above $y_drains
    foreach x [list $drain $lat [expr {$s * 2.28}]] {
        via1 $x $y_drains
    }
    stripe $drain [expr {$y_pmos + 0.43}] [expr {$y_drains + 0.2}]
    span $y_drains $drain [expr {$s * 2.28}]

    # first stage node: pair drain, strap, its precharge drain
    set din [expr {$s * 3.25}]
    via1 [expr {$s * 0.79}] $y_din
    span $y_din [expr {$s * 0.79}] $din
    via1 $din $y_din
    strap $din $y_din $y_below
    jumper $din
    strap $din $y_above $y_drains
    via1 $din $y_drains
    via1 [expr {$s * 3.78}] $y_drains
    span $y_drains $din [expr {$s * 3.78}]

    # precharge of the latch node and of the first stage node
    foreach xc {2.5 4.0} {
        set x [expr {$s * $xc}]
        place $precharge $x $y_pmos
        strap $x $y_clkc [expr {$y_pmos - 0.235}]
        via1 $x $y_clkc
        stripe [expr {$x - $s * 0.22}] [expr {$y_pmos + 0.39}] [expr {$y_drains + 0.2}]
    }

    # own latch node to the other column, and out to the first inverter
    set y_cross [expr {$s < 0 ? $y_cross_high : $y_cross_low}]
    span $y_cross [expr {$s * 5.2}] [expr {-$s * 1.01}]
    foreach x [list [expr {$s * 5.2}] $lat [expr {-$s * 1.01}]] {
        via1 $x $y_cross
    }

    # buffer: two inverters, gates joined over the ring, drains on straps outside them
    foreach xc {5.2 6.9} strap_xc {6.05 7.75} {
        set x [expr {$s * $xc}]
        set out [expr {$s * $strap_xc}]
        place $ninv $x $y_nmos
        place $pinv $x $y_pmos
        strap $x [expr {$y_nmos + 0.215}] $y_below
        strap $x $y_above [expr {$y_pmos - 0.235}]
        jumper $x
        set drain [expr {$s * ($xc + 0.32)}]
        set source [expr {$s * ($xc - 0.32)}]
        stripe $drain 3.6 [expr {$y_nmos - 0.365}]
        run 3.715 $drain $out
        stripe $drain [expr {$y_pmos + 0.39}] [expr {$y_drains + 0.115}]
        run $y_drains $drain $out
        strap $out 3.6 $y_below
        jumper $out
        strap $out $y_above [expr {$y_drains + 0.115}]
        stripe $source $p_bottom [expr {$y_nmos - 0.365}]
        stripe $source [expr {$y_pmos + 0.39}] $n_top
    }
    foreach from {6.05 7.75} to {6.9 8.53} {
        run $y_gates [expr {$s * $from}] [expr {$s * $to}]
    }

    # nand half of the sr latch: setb finger inside, the other output's finger outside
    set x [expr {$s * 8.85}]
    place $nnand $x $y_nmos
    place $pnand $x $y_pmos
    foreach finger {8.53 9.17} {
        set xf [expr {$s * $finger}]
        strap $xf [expr {$y_nmos + 0.215}] $y_below
        strap $xf $y_above [expr {$y_pmos - 0.235}]
        jumper $xf
    }
    set other_in [expr {$s * 9.95}]
    set out [expr {$s * 10.6}]
    set stack [expr {$s * 11.25}]
    set y_own [expr {$s < 0 ? $y_out : $y_top}]
    set y_other [expr {$s < 0 ? $y_top : $y_out}]

    # output: nmos outer drain and pmos middle stripe to its strap
    stripe [expr {$s * 8.21}] $y_din [expr {$y_nmos - 0.365}]
    via1 [expr {$s * 8.21}] $y_din
    span $y_din [expr {$s * 8.21}] $out
    via1 $out $y_din
    strap $out $y_din $y_below
    jumper $out
    strap $out $y_above $y_top
    stripe $x [expr {$y_pmos + 0.39}] $y_drains
    via1 $x $y_drains
    span $y_drains $x $out
    via1 $out $y_drains
    via1 $out $y_own

    # stack node to its capacitor
    stripe $x $y_stack [expr {$y_nmos - 0.365}]
    via1 $x $y_stack
    span $y_stack $x $stack
    via1 $stack $y_stack
    strap $stack $y_stack $y_below
    jumper $stack
    set xc [expr {$s * 12.35}]
    place $stack_cap $xc $y_pmos
    strap $stack $y_above [expr {$y_pmos - 0.525}]
    fill metal1 $stack [expr {$y_pmos - 0.755}] [expr {$xc - $s * 0.48}] [expr {$y_pmos - 0.525}]

    # other output in from the cross at the top
    strap $other_in [expr {$y_above + 0.4}] $y_top
    via1 $other_in $y_other
    run [expr {$y_above + 0.515}] $other_in [expr {$s * 9.17}]

    # nmos sources down to the p-tap ring, pmos sources up to the n-tap ring
    stripe [expr {$s * 9.49}] $p_bottom [expr {$y_nmos - 0.365}]
    foreach xs {0.79 2.72 4.22 8.21 9.49 11.705 12.995} {
        stripe [expr {$s * $xs}] [expr {$y_pmos + 0.39}] $n_top
    }
}

half -1
half 1

# outp and outn across the axis, each to the other half's outer nand finger
span $y_out -10.6 9.95
span $y_top 10.6 -9.95

# n-well with its tap ring, and the substrate ring round everything
ring nsd nsc -14.45 $n_bottom 14.45 [expr {$n_top + 0.8}] 0.8
rect nwell -14.85 [expr {$n_bottom - 0.4}] 14.85 [expr {$n_top + 1.2}]
ring psd psc -16.05 [expr {$p_bottom - 0.8}] 16.05 [expr {$n_top + 2.4}] 0.8

pin inp metal2 -0.595 -1.6 -0.195 -1.14
pin inn metal2 0.195 -1.6 0.595 -1.14
pin clkc metal2 -4.2 [expr {$y_clkc - 0.2}] -3.8 [expr {$y_clkc + 0.2}]
pin outp metal2 -10.8 [expr {$y_out - 0.2}] -10.4 [expr {$y_out + 0.2}]
pin vdda metal1 -14.45 9.4 -13.65 10.0
pin vssa metal1 -16.05 3.0 -15.25 3.6

finish strongarm
