.subckt ctat_cell ic vcg md mg g vbp vbpc afe_on chop chop_b vdda vssa
* md and mg are joined by every parent and kept apart only so that a bench can break the loop
xpbias md vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 11 at 0.13 uA, l 8, quarter of the ptat unit
xmc md g vssa vssa sky130_fd_pr__nfet_01v8 w=50 l=1 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ gm/id 26 at 0.13 uA, l 1, vgs 0.38 V at 35 C
xmf vcg mg g vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 23 at 0.49 uA, l 1, follower
xcc vssa md vssa vssa sky130_fd_pr__nfet_01v8 w=7 l=7 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ compensation, 0.36 pF at 0.9 V, 78 degrees at fast

* ic mirror halves, swapped by chop
xha ha vcg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 8.8 at 0.49 uA, l 8 for xkd headroom at 70 C
xhb hb vcg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 8.8 at 0.49 uA, l 8
* mirror end dummies, listed because each shares its inner stripe with ha
xdm1 ha vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.29 as=0.58 pd=2.3 ps=4.6 $ dummy
xdm2 ha vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.29 as=0.58 pd=2.3 ps=4.6 $ dummy
xsa1 ha chop k1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.3 ps=1.3 $ switch
xsa2 ha chop_b k2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.145 as=0.145 pd=1.3 ps=1.3 $ switch
xsb1 hb chop_b k1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.145 pd=2.6 ps=1.3 $ switch
xsb2 hb chop k2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.145 pd=2.6 ps=1.3 $ switch
xkd vcg vbpc k1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=0.58 as=1.16 pd=4.6 ps=9.2 $ gm/id 15 at 0.49 uA, l 1, cascode, diode side
xko ic vbpc k2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=0.58 as=1.16 pd=4.6 ps=9.2 $ gm/id 15 at 0.49 uA, l 1, cascode, output side

* clamp while off
xclp vcg afe_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch
.ends ctat_cell
