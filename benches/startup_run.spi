set num_threads=1
* startup.py fills each field in braces with the vectors of devices that it finds by their nets
save v(xafe.xbias.ns2) v(xafer.xbias.ns2) v(en) v(enr) v(en_late)
+ {kick_saved}
+ {cascodes_saved}
* steps of at most 50 ns: the circuit is quiet for most of the 200 us, and the 1% crossings
* move by under 0.05 us against steps of at most 10 ns, in a quarter of the run time
tran 10n 200u 0 50n

* settle_us: last time the ptat voltage across rp is 1% away from its final value
let ip = v(xafe.xbias.ns2)
meas tran final find v(xafe.xbias.ns2) at=99.9u
let error = abs(ip - final)/final*(time lt 99.9u)
meas tran en_edge when v(en)=0.8 rise=1
meas tran settled when error=0.01 cross=last
let settle_us = (settled - en_edge)*1e6
meas tran en_late_at when v(en_late)=0.8 rise=1 td=0.5u
let en_late_us = (en_late_at - en_edge)*1e6

* current left in the start-up path once settled
let kick = {kick_path}
meas tran kick_a avg kick from=90u to=99.9u
let kick_current_nA = kick_a*1e9

* cascode operating points over the same quiet time
{cascode_measures}

* after the shortest en-low gap
meas tran final_short find v(xafe.xbias.ns2) at=200u
let error_short = abs(ip - final_short)/final_short*(time gt 102u)
meas tran short_edge when v(en)=0.8 rise=2
meas tran short_settled when error_short=0.01 cross=last
let short_low_settle_us = (short_settled - short_edge)*1e6

* after a supply ramp with en held low
let ipr = v(xafer.xbias.ns2)
meas tran final_ramp find v(xafer.xbias.ns2) at=200u
let error_ramp = abs(ipr - final_ramp)/final_ramp
meas tran ramp_edge when v(enr)=0.8 rise=1
meas tran ramp_settled when error_ramp=0.01 cross=last
let ramp_settle_us = (ramp_settled - ramp_edge)*1e6

* transient for the datasheet's start-up plot
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(en) v(en_late) v(xafe.xbias.ns2)
print settle_us en_late_us kick_current_nA short_low_settle_us ramp_settle_us
