current_switch vg and dump capacitance in both steering states
.include ../cells/current_switch.spice

vsup vdda 0 dc {vdd}
vbiasp vbpc 0 dc {vdd - 0.84}
vbiasn vbnc 0 dc 1.1

* one unit current into each pmos cascode, and ctat_cell's ic into the sink diode, so the sink carries 1 uA
ikx 0 kx dc 0.5u
iky 0 ky dc 0.5u
iic 0 ic dc 0.5u

* vg and dump at vcm
vvg vg 0 dc 0.84 ac 0
vdump dump 0 dc 0.84 ac 0

* ph1 and phs high at first, both currents into vg
vph1 ph1 0 dc {vdd}
vph1_b ph1_b 0 dc 0
vphs phs 0 dc {vdd}
vphs_b phs_b 0 dc 0
vchop chop 0 dc {vdd}
vchop_b chop_b 0 dc 0

xdut vg dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda 0 current_switch

.control
set num_threads=1
save i(vvg) i(vdump) v(vdda) v(kx) v(ky) v(ic)

op
set high = "$&v(vdda)"
let kx_v = v(kx)
let ky_v = v(ky)
let ic_v = v(ic)
print kx_v ky_v ic_v

* the row takes the worse vg figure of the two states
set worst = 0
set second = 0
foreach state into_vg into_dump
  if $second > 0
    alter vph1 dc = 0
    alter vphs dc = 0
    alter vph1_b dc = $high
    alter vphs_b dc = $high
  end

  alter vvg ac = 1
  ac lin 1 100k 100k
  let cap = abs(imag(i(vvg)))/(2*pi*100e3)*1e12
  echo vg_pf_{$state} = $&cap
  if cap > $worst
    set worst = "$&cap"
  end
  alter vvg ac = 0

  alter vdump ac = 1
  ac lin 1 100k 100k
  let cap = abs(imag(i(vdump)))/(2*pi*100e3)*1e12
  echo dump_pf_{$state} = $&cap
  alter vdump ac = 0
  set second = 1
end
echo vg_pf_max = $worst
.endc
.end
