.subckt ptat_rotate ua ub uc ud c1 c2 kx ky sb0 sb1 sb2 sb3 vdda vssa
* unit u sits in position (u + s) mod 4 in state s; positions c1 (m1 side), c2 (m2 side), kx (ix), ky (ix')
* the switches sit in an n-well on vdda inside a p-tap ring on vssa
xa1 ua sb0 c1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch, 3 mV at 0.53 uA with its source 0.25 V below vdda
xa2 ua sb1 c2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xa3 ua sb2 kx vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xa4 ua sb3 ky vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch

xb1 ub sb3 c1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xb2 ub sb0 c2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xb3 ub sb1 kx vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xb4 ub sb2 ky vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch

xc1 uc sb2 c1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xc2 uc sb3 c2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xc3 uc sb0 kx vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xc4 uc sb1 ky vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch

xd1 ud sb1 c1 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xd2 ud sb2 c2 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xd3 ud sb3 kx vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
xd4 ud sb0 ky vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ switch
.ends ptat_rotate
