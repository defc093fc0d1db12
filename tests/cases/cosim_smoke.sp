fervane_ctrl through ctrl_link, three conversions of the fast mode's 128 clocks in one run

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/ctrl_link.spi

.param vdd=1.8
.param cmp_low=0
.param cmp_high=1.8

vdd vdd 0 {vdd}

* clock rises at 0.5 us + k us
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clk_s clk 1k

ven en_s 0 pwl(0 0 2u 0 2.005u {vdd} 155u {vdd} 155.005u 0)
ren en_s en_late 1k

* length 01, the fast mode's 128 windows
rlength0 vdd length0 1k
rlength1 length1 0 1k

* high for one clock in four, moving in the middle of clk low
vcmp cmp_s 0 pulse({cmp_low} {cmp_high} 1.25u 5n 5n 995n 4u)
rcmp cmp_s cmp_out 1k

xlink clk en_late cmp_out length0 length1 afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vdd 0 ctrl_link

* next-stage gates
xl_afe afe_en 0 0 vdd vdd n_afe sky130_fd_sc_hd__inv_1
xl_rst int_rst 0 0 vdd vdd n_rst sky130_fd_sc_hd__inv_1
xl_cmp cmp_en 0 0 vdd vdd n_cmp sky130_fd_sc_hd__inv_1
xl_bs bs 0 0 vdd vdd n_bs sky130_fd_sc_hd__inv_1
xl_chop chop 0 0 vdd vdd n_chop sky130_fd_sc_hd__inv_1
xl_rot1 rot1 0 0 vdd vdd n_rot1 sky130_fd_sc_hd__inv_1
xl_rot0 rot0 0 0 vdd vdd n_rot0 sky130_fd_sc_hd__inv_1
xl_done done 0 0 vdd vdd n_done sky130_fd_sc_hd__inv_1
xl_c0 code0 0 0 vdd vdd n_c0 sky130_fd_sc_hd__inv_1
xl_c1 code1 0 0 vdd vdd n_c1 sky130_fd_sc_hd__inv_1
xl_c2 code2 0 0 vdd vdd n_c2 sky130_fd_sc_hd__inv_1
xl_c3 code3 0 0 vdd vdd n_c3 sky130_fd_sc_hd__inv_1
xl_c4 code4 0 0 vdd vdd n_c4 sky130_fd_sc_hd__inv_1
xl_c5 code5 0 0 vdd vdd n_c5 sky130_fd_sc_hd__inv_1
xl_c6 code6 0 0 vdd vdd n_c6 sky130_fd_sc_hd__inv_1
xl_c7 code7 0 0 vdd vdd n_c7 sky130_fd_sc_hd__inv_1
xl_c8 code8 0 0 vdd vdd n_c8 sky130_fd_sc_hd__inv_1
xl_c9 code9 0 0 vdd vdd n_c9 sky130_fd_sc_hd__inv_1
xl_c10 code10 0 0 vdd vdd n_c10 sky130_fd_sc_hd__inv_1
xl_c11 code11 0 0 vdd vdd n_c11 sky130_fd_sc_hd__inv_1
xl_c12 code12 0 0 vdd vdd n_c12 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set appendwrite
save clk en_late cmp_out afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12

* one in four at 0 C, tied high at 35 C, tied low at 70 C
* option temp must follow reset, which restores the netlist temperature
foreach case 0 1 2
  if $case = 1
    alterparam cmp_low=1.8
    reset
  end
  if $case = 2
    alterparam cmp_low=0
    alterparam cmp_high=0
    reset
  end
  let temp = 35 * $case
  option temp=$&temp
  tran 100n 158u

  let done_s = -1
  meas tran done_s when v(done)=0.9 rise=1
  let done_us = done_s * 1e6
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
    let level = -1
    meas tran level find v(code$bit) at=152u
    let code = code + weight * (level gt 0.9)
    let weight = weight * 2
  end
  print code done_us
  wrdata waves.txt v(clk) v(en_late) v(cmp_out) v(afe_en) v(int_rst) v(cmp_en) v(bs) v(chop) v(rot1) v(rot0) v(done)
  + v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10) v(code11) v(code12)
end
.endc

.end
