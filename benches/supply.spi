.include ../cells/ptat_bias.spice
.include ../cells/fervane_afe.spice

.param vsup={vdd}
vsup vdda 0 dc {vsup}
* control levels at the lowest supply, so that they stay fixed while vdda moves
ven enp 0 pwl(0 0 1u 0 1.005u 1.62)
ren enp en 1k

* static logic levels: ix into vg, is into the dump node, cint shorted
vclk clkp 0 dc 1.62
rclk clkp clk 1k
* the four states of a conversion in its order: rot 0, 1, 3, 2, with chop high for the last two
vchop chopp 0 pwl(0 0 30u 0 30.005u 1.62)
rchop chopp chop_l 1k
vrot0 rot0p 0 pwl(0 0 15u 0 15.005u 1.62 45u 1.62 45.005u 0)
rrot0 rot0p rot0_l 1k
vrot1 rot1p 0 pwl(0 0 30u 0 30.005u 1.62)
rrot1 rot1p rot1_l 1k
xlen en_late 0 0 vddl vddl afe_en_l sky130_fd_sc_hd__buf_1
xlrst en_late 0 0 vddl vddl int_rst_l sky130_fd_sc_hd__buf_1
xlcmp en_late 0 0 vddl vddl cmp_en_l sky130_fd_sc_hd__buf_1
xafe en clk 0 0 afe_en_l int_rst_l cmp_en_l 0 chop_l rot0_l rot1_l 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ en_late cmp_out length0_l length1_l done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl vdda 0 fervane_afe
ccmp cmp_out 0 5f
