.subckt ptat_mirror vbp vbpc vbn vbnc c1 c2 vgn nd2 afe_on afe_on_b vdda vssa
* cascodes of both core sides
xpc1 vbnc vbpc c1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 15 at 0.52 uA, l 1
xpc2 vbp vbpc c2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 15 at 0.52 uA, l 1
* rcp, 24 units in series as drawn: 0.48 Mohm, 0.25 V at 0.52 uA
xrcp1 vbp rcp1 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07 $ 19.9 kohm with its heads
xrcp2 rcp1 rcp2 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp3 rcp2 rcp3 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp4 rcp3 rcp4 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp5 rcp4 rcp5 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp6 rcp5 rcp6 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp7 rcp6 rcp7 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp8 rcp7 rcp8 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp9 rcp8 rcp9 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp10 rcp9 rcp10 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp11 rcp10 rcp11 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp12 rcp11 rcp12 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp13 rcp12 rcp13 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp14 rcp13 rcp14 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp15 rcp14 rcp15 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp16 rcp15 rcp16 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp17 rcp16 rcp17 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp18 rcp17 rcp18 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp19 rcp18 rcp19 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp20 rcp19 rcp20 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp21 rcp20 rcp21 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp22 rcp21 rcp22 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp23 rcp22 rcp23 vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
xrcp24 rcp23 vbpc vssa sky130_fd_pr__res_high_po w=0.35 l=19.07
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
