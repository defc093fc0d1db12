.include ../cells/ptat_bias.spice
.include ../cells/fervane_afe.spice
.include ctrl_link.spi
.include ctrl_gates.spi
.include fervane_chip.spi

* conversion_logic.py runs a stretch with ctrl_gates in place of this link
xlogic clk en_late cmp_out length0_l length1_l afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl 0 ctrl_link

vsup vdda 0 pwl(0 0 10n {vdd})
ven enp 0 pwl(0 0 1u 0 1.005u {vdd})
ren enp en 1k
* length pins set with en, 01 for the fast mode's 128 windows
vlength0 length0p 0 pwl(0 0 1u 0 1.005u {vdd})
rlength0 length0p length0 1k
vlength1 length1p 0 dc 0
rlength1 length1p length1 1k
vclk clkp 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clkp clk 1k
