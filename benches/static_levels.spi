* front-end control levels of a running conversion, each through 1 kOhm
von onp 0 dc {vdd}
ron onp afe_on 1k
vonb onbp 0 dc 0
ronb onbp afe_on_b 1k
vkick kickp 0 dc 0
rkick kickp kick 1k
vkickb kickbp 0 dc {vdd}
rkickb kickbp kick_b 1k
vsb0 sb0p 0 dc 0
rsb0 sb0p sb0 1k
vsb1 sb1p 0 dc {vdd}
rsb1 sb1p sb1 1k
vsb2 sb2p 0 dc {vdd}
rsb2 sb2p sb2 1k
vsb3 sb3p 0 dc {vdd}
rsb3 sb3p sb3 1k
vchop chopp 0 dc 0
rchop chopp chop 1k
vchopb chopbp 0 dc {vdd}
rchopb chopbp chop_b 1k
vph1 ph1p 0 dc {vdd}
rph1 ph1p ph1 1k
vph1b ph1bp 0 dc 0
rph1b ph1bp ph1_b 1k
vphs phsp 0 dc 0
rphs phsp phs 1k
vphsb phsbp 0 dc {vdd}
rphsb phsbp phs_b 1k
