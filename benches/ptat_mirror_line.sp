ptat_mirror gate line capacitance at the operating point
.include ../cells/ptat_mirror.spice

vsup vdda 0 dc {vdd}

* replica branches at the unit current set the dc level of each line
xrp bp bp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrr bp bpc 0 sky130_fd_pr__res_high_po w=0.35 l=480
irp bpc 0 dc 0.52u
irn vdda bn dc 0.52u
xrn bn bn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.6 ps=4.6
irc vdda bnc dc 0.52u
xrc bnc bnc gn 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrg gn gn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6

ebp bps 0 bp 0 1
ebpc bpcs 0 bpc 0 1
ebn bns 0 bn 0 1
ebnc bncs 0 bnc 0 1
egn gns 0 gn 0 1

vlinep vbp bps dc 0 ac 1
vlinepc vbpc bpcs dc 0 ac 0
vlinen vbn bns dc 0 ac 0
vlinenc vbnc bncs dc 0 ac 0
vlinegn vgn gns dc 0 ac 0
vlinend2 nd2 gns dc 0 ac 0

* unit drains sit a ptat drop below the rail, clamps off
vc1 c1 0 dc {vdd - 0.25}
vc2 c2 0 dc {vdd - 0.25}
von afe_on 0 dc {vdd}
voff afe_on_b 0 dc 0

xdut vbp vbpc vbn vbnc c1 c2 vgn nd2 afe_on afe_on_b vdda 0 ptat_mirror

.control
set num_threads=1
save i(vlinep) i(vlinepc) v(vdda) v(bp) v(bpc) v(bn) v(bnc) v(gn)

op
let vbp_sg = v(vdda) - v(bp)
let rcp_drop = v(bp) - v(bpc)
print vbp_sg rcp_drop v(bn) v(bnc) v(gn)

* each line alone, with the others held at ac ground
ac lin 1 100k 100k
let vbp_pf = abs(imag(i(vlinep)))/(2*pi*100e3)*1e12
print vbp_pf
alter vlinep ac = 0
alter vlinepc ac = 1
ac lin 1 100k 100k
let vbpc_pf = abs(imag(i(vlinepc)))/(2*pi*100e3)*1e12
print vbpc_pf
.endc
.end
