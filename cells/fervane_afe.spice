.subckt fervane_afe en clk length0 length1 afe_en_l int_rst_l cmp_en_l bs_l chop_l rot0_l rot1_l done_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l code8_l code9_l code10_l code11_l code12_l en_late cmp_out length0_l length1_l done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl vdda vssa
xwake en afe_on en_late kick kick_b vddl vdda vssa wake_ctrl
xio en_late clk length0 length1 afe_en_l int_rst_l cmp_en_l bs_l chop_l rot0_l rot1_l done_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l code8_l code9_l code10_l code11_l code12_l
+ length0_l length1_l afe_on afe_on_b int_rst int_rst_b ph1 ph1_b phs phs_b clkc chop chop_b sb0 sb1 sb2 sb3 done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vdda vssa afe_io

* bias and currents
xbias vbp vbpc vbn vbnc kx ky g afe_on afe_on_b kick kick_b sb0 sb1 sb2 sb3 vdda vssa ptat_bias
xctat ic vcg cd cd g vbp vbpc afe_on chop chop_b vdda vssa ctat_cell
xsw vg dump ic kx ky vbpc vbnc ph1 ph1_b phs phs_b chop chop_b vdda vssa current_switch
xvcm vcm dump vbp vbpc vbn vdda vssa vcm_ref

* loop
xint vg vg vint vcm int_rst int_rst_b vbn vdda vssa integrator
xcmp vcm vint clkc cmp_out vdda vssa strongarm

* wires between leaves
cwbp vbp vdda 30f
cwbpc vbpc vdda 20f
cwbn vbn vssa 20f
cwbnc vbnc vssa 10f
cwvg vg vssa 10f
cwdump dump vssa 10f
cwic ic vssa 5f
cwint vint vssa 10f
cwvcm vcm vssa 10f
cwkx kx vdda 10f
cwg g vssa 5f
cwky ky vdda 10f

* clock and control lines from afe_io to the loop's leaves
cwph1 ph1 vssa 5f
cwph1b ph1_b vssa 5f
cwphs phs vssa 5f
cwphsb phs_b vssa 5f
cwchop chop vssa 10f
cwchopb chop_b vssa 10f
cwrst int_rst vssa 5f
cwrstb int_rst_b vssa 5f
cwclkc clkc vssa 5f
cwcmp cmp_out vssa 5f
.ends fervane_afe
