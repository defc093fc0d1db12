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
xafe en clk 0 0 afe_en_l int_rst_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en_late cmp_out length0_l length1_l done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl vdda 0 fervane_afe
ccmp cmp_out 0 5f

* b: supply ramp of 100 us with en low, en 10 us after the ramp
vsupr vddar 0 pwl(0 0 100u {vdd})
venr enpr 0 pwl(0 0 110u 0 110.005u {vdd})
renr enpr enr 1k
xlenr en_later 0 0 vddlr vddlr afe_en_lr sky130_fd_sc_hd__buf_1
xlrstr en_later 0 0 vddlr vddlr int_rst_lr sky130_fd_sc_hd__buf_1
xafer enr clk 0 0 afe_en_lr int_rst_lr 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en_later cmp_outr length0_lr length1_lr doner code0r code1r code2r code3r code4r code5r code6r code7r code8r code9r code10r code11r code12r vddlr vddar 0 fervane_afe
ccmpr cmp_outr 0 5f
