ctat regulation loop with the ctat cell under test
.include ../cells/ctat_cell.spice
.include ../cells/ptat_bias.spice
.include ../cells/ptat_core.spice
.include ../cells/res_array.spice
.include ../cells/ptat_rotate.spice
.include ../cells/ptat_mirror.spice
.include ../cells/ptat_kick.spice
.include ../cells/current_switch.spice
.include ../cells/vcm_ref.spice
.include ctat_loop.spi
.end
