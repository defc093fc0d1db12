ptat_rotate unit and position node capacitance in state 0
.include ../cells/ptat_rotate.spice

vsup vdda 0 dc {vdd}

* state 0: sb0 closes ua-c1, ub-c2, uc-kx and ud-ky
vsb0 sb0 0 dc 0
vsb1 sb1 0 dc {vdd}
vsb2 sb2 0 dc {vdd}
vsb3 sb3 0 dc {vdd}

* units a switch drop above the positions, about 0.5 uA in each closed switch
vunits units 0 dc {vdd - 0.247}
vpositions positions 0 dc {vdd - 0.25}
vua ua units dc 0 ac 0
vub ub units dc 0 ac 0
vuc uc units dc 0 ac 0
vud ud units dc 0 ac 0
vc1 c1 positions dc 0 ac 0
vc2 c2 positions dc 0 ac 0
vkx kx positions dc 0 ac 0
vky ky positions dc 0 ac 0

xdut ua ub uc ud c1 c2 kx ky sb0 sb1 sb2 sb3 vdda 0 ptat_rotate

.control
set num_threads=1
save i(vua) i(vub) i(vuc) i(vud) i(vc1) i(vc2) i(vkx) i(vky)

op
let closed_ua = -i(vua)*1e6
print closed_ua

* each node alone, with the others held at ac ground
set worst = 0
foreach node ua ub uc ud c1 c2 kx ky
  alter v$node ac = 1
  ac lin 1 100k 100k
  let cap = abs(imag(i(v$node)))/(2*pi*100e3)*1e12
  echo {$node}_pf = $&cap
  if cap > $worst
    set worst = "$&cap"
  end
  alter v$node ac = 0
end
echo node_pf_max = $worst
.endc
.end
