.subckt ptat_bias vbp vbpc vbn vbnc kx ky afe_on afe_on_b kick kick_b sb0 sb1 sb2 sb3 vdda vssa
xcore vbp ua ub uc ud vgn nd2 ns2 vdda vssa ptat_core
xrp ns2 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=270 $ rp, 128 kohm, 66 mV at 0.52 uA, wl 186 for 0.15%

* the four units rotate through both core sides and the ix and ix' copies
xrot ua ub uc ud c1 c2 kx ky sb0 sb1 sb2 sb3 vdda ptat_rotate

* cascodes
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

xkick vbp kick kick_b afe_on_b vdda vssa ptat_kick
cbp vbp vdda 20f
cgn vgn vssa 5f
cbn vbn vssa 10f
.ends ptat_bias
