integrator loop gain with the integrator under test, tian probe between vg and the ota input
.include ../cells/integrator.spice
.include ../cells/ptat_bias.spice
.include ../cells/ptat_core.spice
.include ../cells/res_array.spice
.include ../cells/ptat_rotate.spice
.include ../cells/ptat_mirror.spice
.include ../cells/ptat_kick.spice
.include ../cells/ctat_cell.spice
.include ../cells/current_switch.spice
.include ../cells/vcm_ref.spice
.include ../cells/strongarm.spice

vsup vdda 0 dc {vdd}

.include static_levels.spi

* int_rst asserted for the operating point, released for the loop gain
vrst rstp 0 dc {vdd}
rrst rstp int_rst 1k
vrstb rstbp 0 dc 0
rrstb rstbp int_rst_b 1k

* comparator in precharge, its lighter load and the lower margin
vclkc clkcp 0 dc 0
rclkc clkcp clkc 1k

xbias vbp vbpc vbn vbnc kx ky g afe_on afe_on_b kick kick_b sb0 sb1 sb2 sb3 vdda 0 ptat_bias
xctat ic vcg cd cd g vbp vbpc afe_on chop chop_b vdda 0 ctat_cell
xsw probe_a dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda 0 current_switch
xvcm vcm dump vbp vbpc vbn vdda 0 vcm_ref
xint probe_a ota_in vint vcm int_rst int_rst_b vbn vdda 0 integrator
xcmp vcm vint clkc cmp_out vdda 0 strongarm
cout cmp_out 0 5f

* wires between the leaves, as fervane_afe estimates them
cwvg probe_a 0 10f
cwint vint 0 10f

* dc path across cint, a bench element only. Cint is open at dc, so without it the currents into vg
* would drive the ota to a rail once the switch opens. Its resonance with cint lies near 0.1 Hz,
* far below the sweep.
lhold vint probe_a 1e12

* tian probe
vprobe probe_a ota_in dc 0 ac 0
iprobe 0 probe_a dc 0 ac 0

* good state of the self-biased core
.nodeset v(vbp)={vdd-0.6} v(vbpc)={vdd-0.84} v(vbnc)=1.1 v(vbn)=0.63 v(xbias.vgn)=0.47 v(xbias.nd2)=0.47
+ v(xbias.ns2)=0.065 v(cd)=0.9 v(g)=0.38 v(vcg)={vdd-0.6} v(ic)=0.72 v(vcm)=0.87 v(dump)=0.84

.control
set num_threads=1
save v(probe_a) i(vprobe) v(xbias.ns2) v(vint) v(vcm)

* operating point with the switch closed
op
let ns2_mv = op1.v(xbias.ns2)*1000
let vint_offset_mv = (op1.v(vint) - op1.v(vcm))*1000
print ns2_mv vint_offset_mv

* switch open and the inductor alone holding vint. A one-point dc sweep finds that point again
* without adding an operating-point plot, so the loop-gain include keeps its plot names.
let vnom = @vsup[dc]
alter vrst dc=0
alter vrstb dc=$&vnom
dc vrst 0 0 1
let open_offset_mv = (v(vint) - v(vcm))*1000
let open_ns2_mv = v(xbias.ns2)*1000
let hold_shift_mv = abs(open_offset_mv - op1.vint_offset_mv)
print open_offset_mv hold_shift_mv
setplot op1
let state_ok = (ns2_mv gt 40) and (dc1.open_ns2_mv gt 40) and (dc1.hold_shift_mv lt 5)
.include tian_loop.spi
.endc
.end
