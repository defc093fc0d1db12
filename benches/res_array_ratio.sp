res_array ratio of rc over rp at the working voltages
.include ../cells/res_array.spice

* each string driven alone at its own drop
vrp ns2 0 dc 0.066
vrc g 0 dc 0.38

xdut ns2 g 0 res_array

.control
set num_threads=1
save i(vrp) i(vrc)

op
let rp_kohm = -0.066/i(vrp)/1e3
let rc_kohm = -0.38/i(vrc)/1e3
let rc_rp = rc_kohm/rp_kohm
print rp_kohm rc_kohm rc_rp
.endc
.end
