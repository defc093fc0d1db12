.subckt ptat_bias vbp vbpc vbn vbnc kx ky g afe_on afe_on_b kick kick_b sb0 sb1 sb2 sb3 vdda vssa
xcore vbp ua ub uc ud vgn nd2 ns2 vdda vssa ptat_core
xres ns2 g vssa res_array

* the four units rotate through both core sides and the ix and ix' copies
xrot ua ub uc ud c1 c2 kx ky sb0 sb1 sb2 sb3 vdda vssa ptat_rotate
xmirror vbp vbpc vbn vbnc c1 c2 vgn nd2 afe_on afe_on_b vdda vssa ptat_mirror
xkick vbp kick kick_b afe_on_b vdda vssa ptat_kick

* wire loads between the leaves
cbp vbp vdda 20f
cgn vgn vssa 5f
cbn vbn vssa 10f
cwa ua vdda 5f
cwb ub vdda 5f
cwc uc vdda 5f
cwd ud vdda 5f
.ends ptat_bias
