fervane 128-clock conversions at 0, 35 and 70 C, transistors with the logic in d_cosim
.include ../cells/ptat_bias.spice
.include ../cells/integrator.spice
.include ../cells/fervane_afe.spice
.include ctrl_link.spi
.include ctrl_gates.spi
.include fervane_chip.spi

* conversion_logic.py runs a stretch with ctrl_gates in place of this link
xlogic clk en_late cmp_out afe_en int_rst cmp_en bs chop rot1 rot0 done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vddl 0 ctrl_link

vsup vdda 0 pwl(0 0 10n {vdd})
ven enp 0 pwl(0 0 1u 0 1.005u {vdd})
ren enp en 1k
vclk clkp 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk clkp clk 1k

.control
set num_threads=1
let codes = vector(3)
let currents = vector(3)
let lows = vector(3)
let highs = vector(3)
let units = vector(4)
let excursions = vector(3)
let wakes = vector(3)
let run = 0
foreach celsius 0 35 70
  * reset drops the save list, so it is given again for every run
  save v(done_pin) v(pin0) v(pin1) v(pin2) v(pin3) v(pin4) v(pin5) v(pin6) v(pin7) v(pin8) v(pin9)
  + v(cmp_en) v(xafe.vint) v(xafe.vcm) i(vsup) v(vdda)
  + @m.xafe.xbias.xrot.xa3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xafe.xbias.xrot.xb3.msky130_fd_pr__pfet_01v8_lvt[id]
  + @m.xafe.xbias.xrot.xc3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xafe.xbias.xrot.xd3.msky130_fd_pr__pfet_01v8_lvt[id]
  + v(cmp_out) v(xafe.xcmp.outn) v(xafe.xcmp.setb) v(xafe.xcmp.resetb) v(xafe.xcmp.setp) v(xafe.xcmp.resetp)
  + v(xafe.xcmp.latp) v(xafe.xcmp.latn) v(xafe.xcmp.latp_inv) v(xafe.xcmp.latn_inv)
  option temp=$celsius
  tran 10n 156u

  * code read from the pins once done is high
  meas tran done_at when v(done_pin)=0.8 rise=1
  meas tran start_at when v(cmp_en)=0.8 rise=1
  let code = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6 7 8 9
    meas tran level find v(pin$bit) at=155u
    let code = code + weight*(level gt 0.9)
    let weight = weight*2
  end
  let codes[run] = code

  meas tran iavg avg i(vsup) from=start_at to=done_at
  let currents[run] = -iavg
  * from the en edge to the first window
  meas tran wake_avg avg i(vsup) from=1u to=start_at
  let wakes[run] = -wake_avg
  let wake_us = (start_at - 1u)*1e6
  meas tran vint_low min v(xafe.vint) from=start_at to=done_at
  meas tran vint_high max v(xafe.vint) from=start_at to=done_at
  meas tran vcm_mean avg v(xafe.vcm) from=start_at to=done_at
  let lows[run] = vint_low - vcm_mean
  let highs[run] = vint_high - vcm_mean
  * latch nodes beyond the rails, once the supply is up
  let rail = v(vdda)[length(v(vdda))-1]
  let excursion = 0
  * outp is the latch's output port, cmp_out
  foreach node cmp_out xafe.xcmp.outn xafe.xcmp.setb xafe.xcmp.resetb xafe.xcmp.setp xafe.xcmp.resetp
  + xafe.xcmp.latp xafe.xcmp.latn xafe.xcmp.latp_inv xafe.xcmp.latn_inv
    meas tran node_high max v($node) from=20n to=155u
    meas tran node_low min v($node) from=20n to=155u
    if node_high - rail gt excursion
      let excursion = node_high - rail
    end
    if -node_low gt excursion
      let excursion = -node_low
    end
  end
  let excursions[run] = excursion

  * unit that feeds the ix position in each quarter, from its switch current in mid-quarter
  if run = 1
    let into_a = abs(@m.xafe.xbias.xrot.xa3.msky130_fd_pr__pfet_01v8_lvt[id])
    let into_b = abs(@m.xafe.xbias.xrot.xb3.msky130_fd_pr__pfet_01v8_lvt[id])
    let into_c = abs(@m.xafe.xbias.xrot.xc3.msky130_fd_pr__pfet_01v8_lvt[id])
    let into_d = abs(@m.xafe.xbias.xrot.xd3.msky130_fd_pr__pfet_01v8_lvt[id])
    foreach quarter 0 1 2 3
      let quarter_begin = start_at + (32*$quarter + 12)*1e-6
      let quarter_end = quarter_begin + 8e-6
      meas tran ia avg into_a from=$&quarter_begin to=$&quarter_end
      meas tran ib avg into_b from=$&quarter_begin to=$&quarter_end
      meas tran ic avg into_c from=$&quarter_begin to=$&quarter_end
      meas tran id avg into_d from=$&quarter_begin to=$&quarter_end
      let unit = 0
      let top = ia
      if ib gt top
        let unit = 1
        let top = ib
      end
      if ic gt top
        let unit = 2
        let top = ic
      end
      if id gt top
        let unit = 3
        let top = id
      end
      let units[$quarter] = unit
    end
  end

  reset
  let run = run + 1
end

let code_0c = codes[0]
let code_35c = codes[1]
let code_70c = codes[2]
let code_span = code_70c - code_0c
let steps = vector(2)
let steps[0] = code_35c - code_0c
let steps[1] = code_70c - code_35c
let code_step_min = vecmin(steps)
* idd_uA and energy_nJ add the logic's gates in conversion_logic.py
let frontend_uA = vecmax(currents)*1e6
let wake_uA = vecmax(wakes)*1e6
let vint_min = vecmin(lows)
let vint_max = vecmax(highs)

* all four units must take the ix position once
let ix_unit_q0 = units[0]
let ix_unit_q1 = units[1]
let ix_unit_q2 = units[2]
let ix_unit_q3 = units[3]
let rotation_units = 0
foreach candidate 0 1 2 3
  let taken = (units[0] = $candidate) or (units[1] = $candidate) or (units[2] = $candidate) or (units[3] = $candidate)
  let rotation_units = rotation_units + taken
end
let latch_excursion_mv = vecmax(excursions)*1000
print latch_excursion_mv
print ix_unit_q0 ix_unit_q1 ix_unit_q2 ix_unit_q3 rotation_units
print code_0c code_35c code_70c code_step_min code_span frontend_uA vint_min vint_max
print wake_uA wake_us
.endc
.end
