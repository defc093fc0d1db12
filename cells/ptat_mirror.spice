.subckt ptat_mirror vbp vbpc vbn vbnc c1 c2 vgn nd2 afe_on afe_on_b vdda vssa
* cascodes of both core sides
xpc1 vbnc vbpc c1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 15 at 0.52 uA, l 1
xpc2 vbp vbpc c2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 15 at 0.52 uA, l 1
xrcp vbp vbpc vssa sky130_fd_pr__res_high_po w=0.35 l=480 $ 0.48 Mohm, 0.25 V at 0.52 uA
xnc1 vbnc vbnc vgn vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 22 at 0.52 uA, l 1, sets the cascode gate
xnc2 vbpc vbnc nd2 vssa sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 22 at 0.52 uA, l 1

* nmos reference line for tails and sinks
xpe c3 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 11 at 0.52 uA, l 4, unit of the mirror
xpce vbn vbpc c3 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 15 at 0.52 uA, l 1, cascode
xnref vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 17 at 0.52 uA, l 4

* clamps while off
xclp vbp afe_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch
xcln vgn afe_on_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch
xclr vbn afe_on_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch
.ends ptat_mirror
