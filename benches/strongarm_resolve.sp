strongarm resolution time for 1 mV of either sign, and its systematic offset
.include ../cells/strongarm.spice

vsup vdda 0 dc {vdd}
vcm inp 0 dc 0.85
vclk clkc 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 499.8n 1u)
cload outp 0 5f

* inn steps while clkc is low: 10 mV above inp to set outp low, then inp 1 mV
* above inn (outp rises) and 1 mV below (outp falls), then one clock for each
* step of 0.1 mV from inp 1 mV above inn to 1 mV below
vint inn 0 pwl(0 0.86 1.1u 0.86 1.101u 0.849 2.1u 0.849 2.101u 0.851
+ 3.1u 0.851 3.101u 0.849
+ 4.1u 0.849 4.101u 0.8491 5.1u 0.8491 5.101u 0.8492 6.1u 0.8492 6.101u 0.8493
+ 7.1u 0.8493 7.101u 0.8494 8.1u 0.8494 8.101u 0.8495 9.1u 0.8495 9.101u 0.8496
+ 10.1u 0.8496 10.101u 0.8497 11.1u 0.8497 11.101u 0.8498 12.1u 0.8498 12.101u 0.8499
+ 13.1u 0.8499 13.101u 0.85 14.1u 0.85 14.101u 0.8501 15.1u 0.8501 15.101u 0.8502
+ 16.1u 0.8502 16.101u 0.8503 17.1u 0.8503 17.101u 0.8504 18.1u 0.8504 18.101u 0.8505
+ 19.1u 0.8505 19.101u 0.8506 20.1u 0.8506 20.101u 0.8507 21.1u 0.8507 21.101u 0.8508
+ 22.1u 0.8508 22.101u 0.8509 23.1u 0.8509 23.101u 0.851)

xdut inp inn clkc outp vdda 0 strongarm

.control
set num_threads=1
save v(clkc) v(outp) v(vdda)

* steps of at most 0.1 ns: with longer ones the first nanosecond of each
* evaluation loses the millivolt and the decisions come out at random
tran 0.1n 24u 0 0.1n

let supply = v(vdda)[0]
let half = supply/2
let high = 0.9*supply
let low = 0.1*supply

* a failed measure keeps the value set here
let t_up = -1
let t_down = -1
meas tran t_up trig v(clkc) val=$&half rise=2 targ v(outp) val=$&high rise=1 td=1.5u
meas tran t_down trig v(clkc) val=$&half rise=3 targ v(outp) val=$&low fall=1 td=2.5u
meas tran up_end find v(outp) at=1.95u
meas tran down_end find v(outp) at=2.95u

* offset: the first clock of the sweep at which outp falls, given as -1.05 or
* 1.05 mV when the offset lies beyond the sweep
let step = 0
let flips = 0
let first_low = -1
let last = 1
while step < 21
  let sample = (3.95 + step)*1e-6
  meas tran decision find v(outp) at=$&sample
  let now = decision gt half
  if now ne last
    let flips = flips + 1
    if first_low lt 0
      let first_low = step
    end
  end
  let last = now
  let step = step + 1
end
if first_low lt 0
  let offset_mv = -1.05
else
  let offset_mv = 1 - 0.1*(first_low - 0.5)
end
echo offset_mv = $&offset_mv
echo offset_flips = $&flips

if t_up gt 0 and t_down gt 0 and up_end gt high and down_end lt low
  let t_up_ns = t_up*1e9
  let t_down_ns = t_down*1e9
  let resolve_ns = max(t_up_ns, t_down_ns)
  echo t_up_ns = $&t_up_ns
  echo t_down_ns = $&t_down_ns
  echo resolve_ns = $&resolve_ns
else
  echo strongarm_resolve: outp did not settle on the right level, up_end $&up_end V, down_end $&down_end V
end
.endc
.end
