* fervane_ctrl as synthesised gates on the kit's standard cells, written by yosys
.include ../build/gates/fervane_ctrl.spice

.subckt ctrl_gates clk en_late cmp_out length0 length1 afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl vssa

* input buffers
xin_clk clk vssa vssa vddl vddl clk_l sky130_fd_sc_hd__buf_1
xin_en en_late vssa vssa vddl vddl en_late_l sky130_fd_sc_hd__buf_1
xin_cmp cmp_out vssa vssa vddl vddl cmp_out_l sky130_fd_sc_hd__buf_1
xin_length0 length0 vssa vssa vddl vddl length0_l sky130_fd_sc_hd__buf_1
xin_length1 length1 vssa vssa vddl vddl length1_l sky130_fd_sc_hd__buf_1

* the gates' own rail current, apart from the buffers that the d_cosim link has too
vgates vddl vddl_gates 0
xgates clk_l en_late_l cmp_out_l length1_l length0_l afe_en_l int_rst_l cmp_en_l bs_l chop_l rot1_l rot0_l done_l
+ code12_l code11_l code10_l code9_l code8_l code7_l code6_l code5_l code4_l code3_l code2_l code1_l code0_l vddl_gates vssa fervane_ctrl

* output buffers
xout_afe afe_en_l vssa vssa vddl vddl afe_en sky130_fd_sc_hd__buf_2
xout_rst int_rst_l vssa vssa vddl vddl int_rst sky130_fd_sc_hd__buf_2
xout_cmp cmp_en_l vssa vssa vddl vddl cmp_en sky130_fd_sc_hd__buf_2
xout_bs bs_l vssa vssa vddl vddl bs sky130_fd_sc_hd__buf_2
xout_chop chop_l vssa vssa vddl vddl chop sky130_fd_sc_hd__buf_2
xout_rot1 rot1_l vssa vssa vddl vddl rot1 sky130_fd_sc_hd__buf_2
xout_rot0 rot0_l vssa vssa vddl vddl rot0 sky130_fd_sc_hd__buf_2
xout_done done_l vssa vssa vddl vddl done sky130_fd_sc_hd__buf_2
xout_c0 code0_l vssa vssa vddl vddl code0 sky130_fd_sc_hd__buf_2
xout_c1 code1_l vssa vssa vddl vddl code1 sky130_fd_sc_hd__buf_2
xout_c2 code2_l vssa vssa vddl vddl code2 sky130_fd_sc_hd__buf_2
xout_c3 code3_l vssa vssa vddl vddl code3 sky130_fd_sc_hd__buf_2
xout_c4 code4_l vssa vssa vddl vddl code4 sky130_fd_sc_hd__buf_2
xout_c5 code5_l vssa vssa vddl vddl code5 sky130_fd_sc_hd__buf_2
xout_c6 code6_l vssa vssa vddl vddl code6 sky130_fd_sc_hd__buf_2
xout_c7 code7_l vssa vssa vddl vddl code7 sky130_fd_sc_hd__buf_2
xout_c8 code8_l vssa vssa vddl vddl code8 sky130_fd_sc_hd__buf_2
xout_c9 code9_l vssa vssa vddl vddl code9 sky130_fd_sc_hd__buf_2
xout_c10 code10_l vssa vssa vddl vddl code10 sky130_fd_sc_hd__buf_2
xout_c11 code11_l vssa vssa vddl vddl code11 sky130_fd_sc_hd__buf_2
xout_c12 code12_l vssa vssa vddl vddl code12 sky130_fd_sc_hd__buf_2

.ends ctrl_gates
