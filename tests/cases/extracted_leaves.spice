* leaves as an extraction writes them: devices renumbered, fingers, dummies, drain and source either way
* ptat_mirror and ctat_cell are Magic's extractions less their wiring capacitors and most rcp units
.subckt ptat_mirror vbp vbpc vbn vbnc c1 c2 vgn nd2 afe_on afe_on_b vdda vssa
X0 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=5.4636 ps=41.74 w=4 l=1
X1 vbp afe_on vdda vdda sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X2 vbn vbpc c3 vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 vbnc vbpc c1 vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 net_17_775_n1_045 net_18_605_n22_115 vssa sky130_fd_pr__res_high_po_0p35 l=19.07
X5 vbpc net_31_885_n22_115 vssa sky130_fd_pr__res_high_po_0p35 l=19.07
X6 c3 vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=4
X8 vssa afe_on_b vbn vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=5.9218 ps=44.32 w=4 l=1
X16 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X17 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X22 vbpc vbnc nd2 vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X23 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=1
X24 vbp vbpc c2 vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X30 vssa afe_on_b vgn vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X31 vbp net_13_625_n22_115 vssa sky130_fd_pr__res_high_po_0p35 l=19.07
X36 vbnc vbnc vgn vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
.ends ptat_mirror
.subckt ctat_cell ic vcg md mg g vbp vbpc afe_on chop chop_b vdda vssa
X0 ha vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=8
X1 ha vcg vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X2 ha chop_b k2 vdda sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X3 vdda vcg ha vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X4 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=6.5018 ps=52.96 w=1 l=0.35
X5 md g vssa vssa sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0 ps=0 w=1 l=0.35
X7 vdda vdda ha vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=8
X8 ic vbpc k2 vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X9 k2 vbpc ic vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X10 md g vssa vssa sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X11 vssa g md vssa sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X12 vcg afe_on vdda vdda sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X13 k2 chop hb vdda sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.35
X14 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X15 hb vcg vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X16 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=24.36 ps=173.22 w=10 l=1
X17 vssa g md vssa sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X18 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0 ps=0 w=10 l=1
X19 k1 vbpc vcg vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X20 hb chop_b k1 vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.145 ps=1.29 w=1 l=0.35
X21 vcg vbpc k1 vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X22 vssa md vssa vssa sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.58 as=0 ps=0 w=7 l=7
X23 vdda vbp md vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X24 vdda vcg hb vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=8
X25 k1 chop ha vdda sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.35
X26 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0 ps=0 w=2 l=1
X27 vssa g md vssa sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=1
X28 vcg mg g vssa sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
.ends ctat_cell
.subckt current_switch vg dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda vssa
X0 vdda vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X1 kx vbpc nx vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 nx vbpc kx vdda sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 ic vbpc ky vdda sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X4 vg ph1_b nx vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X5 nx ph1 dump vdda sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X6 ha ic vssa vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X7 vssa ic hb vssa sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X8 ha chop_b kd vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 ko chop ha vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 hb chop kd vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X11 hb chop_b ko vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X12 ic vbnc kd vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X13 no vbnc ko vssa sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X14 no phs vg vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X15 dump phs_b no vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X16 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 vg vssa 1.2e-15
Cw1 dump vssa 9.1e-16
.ends current_switch
.subckt ptat_kick vbp kick kick_b afe_on_b vdda vssa
X0 vdda top vdda vdda sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=20
X1 top kick vbp vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 vbp kick_b top vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 vssa afe_on_b top vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X4 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
.ends ptat_kick
