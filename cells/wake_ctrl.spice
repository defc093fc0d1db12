.subckt wake_ctrl en afe_on en_late kick kick_b vddl vdda vssa
* enable buffer
xpi1 en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xni1 en_b en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpi2 en_d en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xni2 en_d en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic

* rc delay, emptied at once while en is low
xrd en_d rc vssa sky130_fd_pr__res_high_po w=0.35 l=750 $ 0.75 Mohm, tau 1.4 us with cd
xcd vssa rc vssa vssa sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.4 as=4.4 pd=31 ps=31 $ 1.9 pF in inversion
xnclr rc en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ switch

* schmitt trigger, long devices to limit the crowbar current on the slow ramp
xps1 sp rc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ l 1 against crowbar current
xps2 st rc sp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ l 1 against crowbar current
xps3 sp st vssa vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hysteresis feedback
xns1 sn rc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ l 1 against crowbar current
xns2 st rc sn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ l 1 against crowbar current
xns3 sn st vdda vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ hysteresis feedback
xpo en_late st vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xno en_late st vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic

* kick one-shot on the rising afe_on, after the clamps have let go
xpk1 ka afe_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xnk1 ka afe_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpk2 kb ka vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xnk2 kb ka vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpd1 d1 afe_on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow stage, about 50 ns
xnd1 d1 afe_on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow stage
xcd1 vssa d1 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.7 as=1.7 pd=12.6 ps=12.6 $ 0.3 pF
xpd2 d2 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow stage
xnd2 d2 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow stage
xcd2 vssa d2 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.7 as=1.7 pd=12.6 ps=12.6 $ 0.3 pF
xpd3 d3 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow stage
xnd3 d3 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ slow stage
xcd3 vssa d3 vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.7 as=1.7 pd=12.6 ps=12.6 $ 0.3 pF
xpd4 d4 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xnd4 d4 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpd5 d5 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xnd5 d5 d4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpn1 kick_b kb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpn2 kick_b d5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xnn1 kick_b kb nk vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xnn2 nk d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic
xpk3 kick kick_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.3 ps=2.3 $ logic
xnk3 kick kick_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ logic

* logic rail header, on with en so that the rail is up before en_late ends the reset
xhdr vddl en_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ hvt, 16 pA off at ff 70 C where pfet_01v8 w 20 leaks 0.5 uA
xcdl vssa vddl vssa vssa sky130_fd_pr__nfet_01v8 w=80 l=20 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ 13.6 pF, the clock-edge dip of the gates of every length at fast, 56 mV with 10.2 pF
crc rc vssa 5f
.ends wake_ctrl
