fervane supply sensitivity of the current ratio at 35 C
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
xafe en clk afe_en_l int_rst_l cmp_en_l 0 chop_l rot0_l rot1_l 0 0 0 0 0 0 0 0 0 0 0
+ en_late cmp_out done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vddl vdda 0 fervane_afe
ccmp cmp_out 0 5f

.control
set num_threads=1
save @m.xafe.xsw.xtxg.msky130_fd_pr__pfet_01v8_lvt[id] @m.xafe.xsw.xtsd.msky130_fd_pr__nfet_01v8_lvt[id] v(xafe.xbias.ns2)

* ratio of ix to is, each state settled, averaged over the four
let vnom = @vsup[dc]
let ratios = vector(4)
let runs = 0
foreach condition 1 2 3 4
  if $condition = 1
    alter vsup dc=1.62
    option temp=35
  end
  if $condition = 2
    alter vsup dc=1.98
    option temp=35
  end
  if $condition = 3
    alter vsup dc=$&vnom
    option temp=34
  end
  if $condition = 4
    alter vsup dc=$&vnom
    option temp=36
  end
  tran 20n 60u
  let ix = abs(@m.xafe.xsw.xtxg.msky130_fd_pr__pfet_01v8_lvt[id])
  let is = abs(@m.xafe.xsw.xtsd.msky130_fd_pr__nfet_01v8_lvt[id])
  meas tran ix0 avg ix from=11u to=14u
  meas tran is0 avg is from=11u to=14u
  meas tran ix1 avg ix from=26u to=29u
  meas tran is1 avg is from=26u to=29u
  meas tran ix2 avg ix from=41u to=44u
  meas tran is2 avg is from=41u to=44u
  meas tran ix3 avg ix from=56u to=59u
  meas tran is3 avg is from=56u to=59u
  let ratios[runs] = (ix0/is0 + ix1/is1 + ix2/is2 + ix3/is3)/4
  let runs = runs + 1
end
let slope_per_c = (ratios[3] - ratios[2])/2
let shift_c = abs(ratios[1] - ratios[0])/slope_per_c
let ratio_35c = ratios[0]
print ratio_35c slope_per_c shift_c
.endc
.end
