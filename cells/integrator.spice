.subckt integrator vg ota_in vint vcm int_rst int_rst_b vbn vdda vssa
* vg and ota_in are joined by the parent, and apart only to break the loop in its bench

* ota input pair
xm1 mir vcm tail vssa sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 21 at 0.75 uA, table l 4
xm2 vint ota_in tail vssa sky130_fd_pr__nfet_01v8 w=8 l=3 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/id 21 at 0.75 uA, table l 4

* mirror load
xm3 mir mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 5.8 at 0.75 uA, l 4 for gain
xm4 vint mir vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/id 5.8 at 0.75 uA, l 4 for gain

* tail, three units of the vbn reference
xm5 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 18 at 0.50 uA, l 4, reference unit
xm6 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 18 at 0.50 uA, l 4, reference unit
xm7 tail vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/id 18 at 0.50 uA, l 4, reference unit

* cint, two units
xc1 vint vg sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF, half of cint, holds the step under 0.15 V at fast where c is 11% low
xc2 vint vg sky130_fd_pr__cap_mim_m3_1 w=33.2 l=33.2 $ 2.2 pF, half of cint

* output load
xc3 vint vssa sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF puts crossover near 4.2 MHz, pm 75 degrees

* reset switch
xm8 vint int_rst vg vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 0.5 uA through it at mid-rail
xm9 vint int_rst_b vg vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, lvt to conduct at mid-rail at ss

* wire load
cvg vg vssa 5f
cvint vint vssa 5f
.ends integrator
