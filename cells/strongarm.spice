.subckt strongarm inp inn clkc outp vdda vssa

* tail, input pair and its dummies
xm1 tail clkc vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, l 0.5 to cut leakage
xm2 dinp inp tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 1 mV resolved in 7.5 ns at slow on the extracted leaf, light load on vint
xm3 dinn inn tail vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29 $ 1 mV resolved in 7.5 ns at slow on the extracted leaf, light load on vint
xmdp dinp vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ pair end dummy
xmdn dinn vssa vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ pair end dummy

* cross-coupled pair
xm4 latp latn dinp vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration, minimum size
xm5 latn latp dinn vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration, minimum size
xm6 latp latn vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration, minimum size
xm7 latn latp vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ regeneration, minimum size

* precharge
xm8 latp clkc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge switch, minimum size
xm9 latn clkc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge switch, minimum size
xm10 dinp clkc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge switch, minimum size
xm11 dinn clkc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge switch, minimum size

* buffers, equal load on both latch nodes whatever the sr state
xm12 latp_inv latp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm13 latp_inv latp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm14 setb latp_inv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm15 setb latp_inv vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm16 latn_inv latn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm17 latn_inv latn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm18 resetb latn_inv vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage
xm19 resetb latn_inv vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic, l 0.35 to cut leakage

* nand sr latch
xm20 outp setb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ logic, l 0.35 to cut leakage
xm21 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ logic, l 0.35 to cut leakage
xm22 outp setb setp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ logic, l 0.35 to cut leakage
xm23 setp outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ logic, l 0.35 to cut leakage
xm24 outn resetb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ logic, l 0.35 to cut leakage
xm25 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ logic, l 0.35 to cut leakage
xm26 outn resetb resetp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ logic, l 0.35 to cut leakage
xm27 resetp outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ logic, l 0.35 to cut leakage

* stack node capacitance
* setp and resetp float whenever both devices of their stack are off, and the falling gate of the
* lower device then pulls them below vssa through its overlap capacitance. An 8 fF pfet capacitor,
* in inversion while the node is low, holds that step under 0.1 V.
xcsp vdda setp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fF at setp low
xcrp vdda resetp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 fF at resetp low

.ends strongarm
