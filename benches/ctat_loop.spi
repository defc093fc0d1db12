vsup vdda 0 dc {vdd}

.include static_levels.spi

xbias vbp vbpc vbn vbnc kx ky g afe_on afe_on_b kick kick_b sb0 sb1 sb2 sb3 vdda 0 ptat_bias
xctat ic vcg probe_a mg g vbp vbpc afe_on chop chop_b vdda 0 ctat_cell

* tian probe, voltage and current both injected at mc's drain (probe_a)
vprobe probe_a mg dc 0 ac 0
iprobe 0 probe_a dc 0 ac 0

* next stage and the dump node
* vg is joined to dump, which stands near vcm as the integrator would hold it. IX then flows into the
* dump follower, so vcm keeps its own value.
xsw dump dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda 0 current_switch
xvcm vcm dump vbp vbpc vbn vdda 0 vcm_ref
cwdump dump 0 10f
cwic ic 0 5f

* good state of the self-biased core
.nodeset v(vbp)={vdd-0.6} v(vbpc)={vdd-0.84} v(vbnc)=1.1 v(vbn)=0.63 v(xbias.vgn)=0.47 v(xbias.nd2)=0.47
+ v(xbias.ns2)=0.065 v(probe_a)=0.9 v(mg)=0.9 v(g)=0.38 v(vcg)={vdd-0.6} v(ic)=0.72

.control
set num_threads=1
save v(probe_a) i(vprobe) v(xbias.ns2) v(g)

op

let ns2_mv = op1.v(xbias.ns2)*1000
let vgs_mc_mv = op1.v(g)*1000
let state_ok = ns2_mv gt 40
print ns2_mv vgs_mc_mv
.include tian_loop.spi
.endc
