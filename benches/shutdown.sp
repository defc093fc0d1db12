fervane shut-down current with en low and the clock running
.include ../cells/ptat_bias.spice
.include ../cells/fervane_afe.spice
.include ctrl_gates.spi
.include fervane_chip.spi

* the logic as the kit's standard cells, behind the header that en_late opens
xlogic clk en_late cmp_out length0_l length1_l afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 vddl 0 ctrl_gates

* the flip-flops lose edges at the default trtol of 7
.option trtol=1

* a DC supply: the run starts from the operating point with en low, so the CTAT cell's
* follower gate (md) is at its settled level and the figure is the settled current
vsup vdda 0 dc {vdd}
ven enp 0 0
ren enp en 1k
* the host holds the fast mode's length while en is low
vlength0 length0p 0 dc {vdd}
rlength0 length0p length0 1k
vlength1 length1p 0 dc 0
rlength1 length1p length1 1k
vclk clkp 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clkp clk 1k

.control
set num_threads=1
save i(vsup) v(vddl) v(done_pin) i(v.xlogic.vgates)
* steps of at most 50 ns between the clock edges: the current moves by under 0.5% against
* steps of at most 10 ns, in about half the run time
tran 10n 40u 0 50n

* whole clock periods, from the settled operating point
meas tran iavg avg i(vsup) from=20u to=40u
let idd_nA = -iavg*1e9
meas tran vddl_max max v(vddl) from=20u to=40u
meas tran gates_avg avg i(v.xlogic.vgates) from=20u to=40u
let logic_nA = gates_avg*1e9
print idd_nA vddl_max logic_nA
.endc
.end
