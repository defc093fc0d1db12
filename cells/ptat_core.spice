.subckt ptat_core vbp ua ub uc ud vgn nd2 ns2 vdda vssa
* sensing pair, n = 8: m1 in the centre of a 3x3 array, m2 units around it
xm1 vgn vgn vssa vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm/id 24 at 0.52 uA, table l 2, wl 100 for 0.3 mV pair offset
xm2a nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ gm/id 26 at 0.065 uA, table l 2, unit of m1
xm2b nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1
xm2c nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1
xm2d nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1
xm2e nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1
xm2f nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1
xm2g nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1
xm2h nd2 vgn ns2 vssa sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ unit of m1

* four equal ptat units, each split in two halves for the row a b c d d c b a
xpa1 ua vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 11 at 0.26 uA, l 4, half of unit a
xpa2 ua vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit a
xpb1 ub vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit b
xpb2 ub vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit b
xpc1 uc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit c
xpc2 uc vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit c
xpd1 ud vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit d
xpd2 ud vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ half of unit d
.ends ptat_core
