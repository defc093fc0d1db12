.subckt vcm_ref vcm dump vbp vbpc vbn vdda vssa
* vcm = vgs of mref plus ib rv
xpb hb vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 11 at 0.51 uA, l 4, unit of the ptat mirror
xpc gr vbpc hb vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gm/id 15 at 0.52 uA, l 1, cascode
* native replica and follower keep gr within 0.2 V of vcm, which leaves the cascode xpc its vds at 1.62 V
xmg gr gr vcm vssa sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ native, vgs 0.02 to 0.15 V at 0.4 to 0.6 uA, twice the follower's width to centre dump on vcm
xrv vcm vr vssa sky130_fd_pr__res_high_po w=0.35 l=480 $ 0.48 Mohm, 0.25 V at 0.51 uA
xmref vr vr vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 17 at 0.51 uA, l 4
xcv vssa vcm vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=21 ps=21 $ decoupling against comparator kickback, 0.8 pF

* dump node follower
xmf vdda gr dump vssa sky130_fd_pr__nfet_03v3_nvt w=5 l=0.9 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ native, gm/id 17 to 22 at 0.5 to 1.5 uA, l 0.9 the longest bin, dump follower
xms dump vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ gm/id 17 at 0.52 uA, l 4, unit of the vbn line
cgr gr vssa 5f
.ends vcm_ref
