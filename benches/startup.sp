fervane start-up from zero charge, en pin to ptat current
.include ../cells/ptat_bias.spice
.include ../cells/fervane_afe.spice

* a: en at 1 us, final value at 100 us, then the shortest en-low gap of 2 us
vsup vdda 0 pwl(0 0 10n {vdd})
ven enp 0 pwl(0 0 1u 0 1.005u {vdd} 100u {vdd} 100.005u 0 102u 0 102.005u {vdd})
ren enp en 1k
vclk clkp 0 0
rclk clkp clk 1k

* the logic's only path in the wake state: afe_en and int_rst follow en_late
xlen en_late 0 0 vddl vddl afe_en_l sky130_fd_sc_hd__buf_1
xlrst en_late 0 0 vddl vddl int_rst_l sky130_fd_sc_hd__buf_1
xafe en clk afe_en_l int_rst_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en_late cmp_out done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vddl vdda 0 fervane_afe
ccmp cmp_out 0 5f

* b: supply ramp of 100 us with en low, en 10 us after the ramp
vsupr vddar 0 pwl(0 0 100u {vdd})
venr enpr 0 pwl(0 0 110u 0 110.005u {vdd})
renr enpr enr 1k
xlenr en_later 0 0 vddlr vddlr afe_en_lr sky130_fd_sc_hd__buf_1
xlrstr en_later 0 0 vddlr vddlr int_rst_lr sky130_fd_sc_hd__buf_1
xafer enr clk afe_en_lr int_rst_lr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en_later cmp_outr doner code0r code1r code2r code3r code4r code5r code6r code7r code8r code9r vddlr vddar 0 fervane_afe
ccmpr cmp_outr 0 5f

.control
set num_threads=1
save v(xafe.xbias.ns2) v(xafer.xbias.ns2) v(en) v(enr) v(en_late)
+ @m.xafe.xbias.xkick.xmkn.msky130_fd_pr__nfet_01v8[id] @m.xafe.xbias.xkick.xmkp.msky130_fd_pr__pfet_01v8[id]
+ @m.xafe.xbias.xkick.xmclr.msky130_fd_pr__nfet_01v8[id]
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
let kick = abs(@m.xafe.xbias.xkick.xmkn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xafe.xbias.xkick.xmkp.msky130_fd_pr__pfet_01v8[id])
+ + abs(@m.xafe.xbias.xkick.xmclr.msky130_fd_pr__nfet_01v8[id])
meas tran kick_a avg kick from=90u to=99.9u
let kick_current_nA = kick_a*1e9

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
.endc
.end
