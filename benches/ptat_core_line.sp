ptat_core gate line capacitance at the operating point
.include ../cells/ptat_core.spice

vsup vdda 0 dc {vdd}

* replica diodes at the unit current set the dc level of each gate line
irp bp 0 dc 0.52u
xrp bp bp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
irn vdda bn dc 0.52u
xrn bn bn 0 0 sky130_fd_pr__nfet_01v8 w=40 l=2.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
ebp bps 0 bp 0 1
ebn bns 0 bn 0 1
vlinep vbp bps dc 0 ac 1
vlinen vgn bns dc 0 ac 0

* drains held by the cascodes above and below, m2 source at the ptat drop
vdrain drain 0 dc {vdd/2}
vns2 ns2 0 dc 0.055

xdut vbp drain drain drain drain vgn drain ns2 vdda 0 ptat_core

.control
set num_threads=1
save i(vlinep) i(vlinen) v(vdda) v(bp) v(bn)

op
let vsg_v = v(vdda) - v(bp)
let vgs_v = v(bn)
print vsg_v vgs_v

* each line alone, with the other held at ac ground
ac lin 1 100k 100k
let vbp_pf = abs(imag(i(vlinep)))/(2*pi*100e3)*1e12
print vbp_pf
alter vlinep ac = 0
alter vlinen ac = 1
ac lin 1 100k 100k
let vgn_pf = abs(imag(i(vlinen)))/(2*pi*100e3)*1e12
print vgn_pf
.endc
.end
