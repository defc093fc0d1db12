.subckt integrator vg ota_in vint vcm int_rst int_rst_b vbn vdda vssa
* vg and ota_in are joined by the parent, and apart only to break the loop in its bench

* ota input pair, fingers of w 4 in the row a b b a with xm2 as a
xm1 mir vcm tail vssa sky130_fd_pr__nfet_01v8 w=8 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 21 at 0.75 uA, table l 4
xm2 vint ota_in tail vssa sky130_fd_pr__nfet_01v8 w=8 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/id 21 at 0.75 uA, table l 4
* pair end dummies, listed because each shares its inner stripe with xm2
xdp1 vint vssa vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ dummy
xdp2 vint vssa vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=3 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ dummy

* mirror load, fingers of w 0.5 in the row a b b a with xm4 as a
xm3 mir mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/id 5.8 at 0.75 uA, l 4 for gain
xm4 vint mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gm/id 5.8 at 0.75 uA, l 4 for gain
xdm1 vint vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ dummy
xdm2 vint vdda vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=4 ad=0.0725 as=0.145 pd=0.79 ps=1.58 $ dummy

* tail, three units of the vbn reference in one row
xm5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ gm/id 18 at 0.50 uA, l 4, reference unit
xm6 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ gm/id 18 at 0.50 uA, l 4, reference unit
xm7 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.29 pd=2.29 ps=2.29 $ gm/id 18 at 0.50 uA, l 4, reference unit
xdt tail vssa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.29 as=0.58 pd=2.29 ps=4.58 $ dummy

* cint in two halves of two units. The bottom plates are on vint, which the ota drives,
* so that their larger capacitance to the substrate stays off vg.
xc1a vg vint sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ 1.12 pF, quarter of cint, which holds the step under 0.15 V at fast where c is 11% low
xc1b vg vint sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ quarter of cint
xc2a vg vint sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ quarter of cint
xc2b vg vint sky130_fd_pr__cap_mim_m3_1 w=23.5 l=23.5 $ quarter of cint

* output load
xc3 vint vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF puts crossover near 4.2 MHz, pm 75 degrees

* reset switch
xm8 vint int_rst vg vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 0.5 uA through it at mid-rail
xm9 vint int_rst_b vg vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, lvt to conduct at mid-rail at ss
.ends integrator
