.subckt current_switch vg dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda vssa
* ix and ix' from the rotated ptat units
xcx nx vbpc kx vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=0.58 as=1.16 pd=4.6 ps=9.2 $ gm/id 15 at 0.52 uA, l 1, cascode of ix
xcy ic vbpc ky vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=0.58 as=1.16 pd=4.6 ps=9.2 $ gm/id 15 at 0.52 uA, l 1, cascode of ix', into the is node

* ix steered into vg while ph1 is high
xtxg nx ph1_b vg vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch, least channel charge, 1 fC at w 1 moved the loop's ratio 0.5 C
xtxd nx ph1 dump vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch, as xtxg

* is = ix' + ic, nmos mirror halves swapped by chop
xna ha ic vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ gm/id 11 at 1.0 uA, l 8
xnb hb ic vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ gm/id 11 at 1.0 uA, l 8
* end dummies of the sink, listed since each shares a stripe with ha
xdn1 ha vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.3 ps=2.6 $ dummy
xdn2 ha vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.145 as=0.29 pd=1.3 ps=2.6 $ dummy
xsa1 ha chop_b kd vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xsa2 ha chop ko vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xsb1 hb chop kd vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xsb2 hb chop_b ko vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xcd ic vbnc kd vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.6 ps=9.2 $ gm/id 21 at 1.0 uA, l 1, cascode, diode side
xco no vbnc ko vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.58 as=1.16 pd=4.6 ps=9.2 $ gm/id 21 at 1.0 uA, l 1, cascode, output side

* is pulled from vg while phs is high
xtsg no phs vg vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch, least channel charge, vds under 5 mV at 1 uA
xtsd no phs_b dump vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch, as xtsg
.ends current_switch
