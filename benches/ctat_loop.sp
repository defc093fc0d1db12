fervane ctat regulation loop, tian probe between mc's drain and the follower gate
.include ../cells/ptat_bias.spice
.include ctat_loop.spi
.end
