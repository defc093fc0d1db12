.subckt ctrl_link clk en_late cmp_out length0 length1 afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl vssa

* input buffers
xin_clk clk vssa vssa vddl vddl clk_l sky130_fd_sc_hd__buf_1
xin_en en_late vssa vssa vddl vddl en_late_l sky130_fd_sc_hd__buf_1
xin_cmp cmp_out vssa vssa vddl vddl cmp_out_l sky130_fd_sc_hd__buf_1
xin_length0 length0 vssa vssa vddl vddl length0_l sky130_fd_sc_hd__buf_1
xin_length1 length1 vssa vssa vddl vddl length1_l sky130_fd_sc_hd__buf_1

* pin loads of about 30 flip-flops
cclk clk_l vssa 50f
cen en_late_l vssa 50f
ccmp cmp_out_l vssa 4f
clength0 length0_l vssa 4f
clength1 length1_l vssa 4f

ain [clk_l en_late_l cmp_out_l length1_l length0_l] [dclk den dcmp dlength1 dlength0] link_in
.model link_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* the vectors are big-endian, so length0 is din[0], afe_en is dout[20] and code0 is dout[0]
* the Verilator library is used because libvvp cannot be started twice in
* one ngspice process, which a temperature loop of tran runs needs
alogic [dclk den dcmp dlength1 dlength0]
+ [dafe_en dint_rst dcmp_en dbs dchop drot1 drot0 ddone dcode12 dcode11 dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ fervane_logic
.model fervane_logic d_cosim simulation="$ROOT/build/cosim/fervane_cosim.so"

aout [dafe_en dint_rst dcmp_en dbs dchop drot1 drot0 ddone dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10 dcode11 dcode12]
+ [afe_en_l int_rst_l cmp_en_l bs_l chop_l rot1_l rot0_l done_l code0_l code1_l code2_l code3_l code4_l code5_l code6_l code7_l code8_l code9_l code10_l code11_l code12_l]
+ link_out
.model link_out dac_bridge out_low=0 out_high={vdd}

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

.ends ctrl_link
