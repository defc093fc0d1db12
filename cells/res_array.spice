.subckt res_array ns2 g vssa
* rp and rc from one unit, w 0.69 l 66.7 (31.9 kohm), interleaved with a dummy at each end
* rp: four units in series, 128 kohm, 66 mV at 0.52 uA; area 184 um2 for 0.15%
xp1 ns2 p1 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xp2 p1 p2 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xp3 p2 p3 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xp4 p3 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
* rc: 25 units in series, 0.80 Mohm, ic 0.48 uA at 35 C; area 1150 um2 for 0.06%
xc1 g c1 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc2 c1 c2 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc3 c2 c3 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc4 c3 c4 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc5 c4 c5 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc6 c5 c6 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc7 c6 c7 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc8 c7 c8 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc9 c8 c9 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc10 c9 c10 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc11 c10 c11 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc12 c11 c12 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc13 c12 c13 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc14 c13 c14 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc15 c14 c15 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc16 c15 c16 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc17 c16 c17 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc18 c17 c18 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc19 c18 c19 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc20 c19 c20 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc21 c20 c21 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc22 c21 c22 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc23 c22 c23 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc24 c23 c24 vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
xc25 c24 vssa vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ unit
* end dummies
xd1 vssa vssa vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ dummy
xd2 vssa vssa vssa sky130_fd_pr__res_high_po w=0.69 l=66.7 $ dummy
.ends res_array
