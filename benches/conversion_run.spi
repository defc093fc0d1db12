* one conversion of the fast mode's 128 clocks at $celsius, set by the deck that includes this
save v(done_pin) v(pin0) v(pin1) v(pin2) v(pin3) v(pin4) v(pin5) v(pin6) v(pin7) v(pin8) v(pin9) v(pin10) v(pin11) v(pin12)
+ v(cmp_en) v(xafe.vint) v(xafe.vcm) i(vsup) v(vdda) v(xafe.sb0) v(xafe.sb1) v(xafe.sb2) v(xafe.sb3)
+ v(xafe.phs) v(cmp_out) v(xafe.xcmp.outn) v(xafe.xcmp.setb) v(xafe.xcmp.resetb) v(xafe.xcmp.setp) v(xafe.xcmp.resetp)
+ v(xafe.xcmp.latp) v(xafe.xcmp.latn) v(xafe.xcmp.latp_inv) v(xafe.xcmp.latn_inv)
option temp=$celsius
tran 10n 156u

* pins once done is high
let half = v(vdda)[length(v(vdda))-1]/2
meas tran start_at when v(cmp_en)=half rise=1
meas tran done_at when v(done_pin)=half rise=1
meas tran done_level find v(done_pin) at=155u
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12
  meas tran level$bit find v(pin$bit) at=155u
end

* supply current over the conversion and over the wake from the en edge
meas tran iavg avg i(vsup) from=start_at to=done_at
let frontend_ua = -iavg*1e6
meas tran wake_avg avg i(vsup) from=1u to=start_at
let wake_ua = -wake_avg*1e6
let wake_us = (start_at - 1u)*1e6

* integrator output about vcm
meas tran vint_low min v(xafe.vint) from=start_at to=done_at
meas tran vint_high max v(xafe.vint) from=start_at to=done_at
meas tran vcm_mean avg v(xafe.vcm) from=start_at to=done_at
let vint_low_v = vint_low - vcm_mean
let vint_high_v = vint_high - vcm_mean

* latch nodes beyond the rails, once the supply is up; outp is the latch's output port, cmp_out
let rail = v(vdda)[length(v(vdda))-1]
let excursion = 0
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
let excursion_mv = excursion*1000

* select lines of the rotation in the middle of each quarter (sbqQL for quarter Q, line L); the low one is the state
foreach quarter 0 1 2 3
  let quarter_begin = start_at + (32*$quarter + 12)*1e-6
  let quarter_end = quarter_begin + 8e-6
  foreach line 0 1 2 3
    meas tran sbq$quarter$line avg v(xafe.sb$line) from=$&quarter_begin to=$&quarter_end
  end
end

* meas also prints its results, so the figures go to a file of their own
print start_at done_at done_level level0 level1 level2 level3 level4 level5 level6 level7 level8 level9 level10 level11 level12
+ frontend_ua wake_ua wake_us vint_low_v vint_high_v excursion_mv
+ sbq00 sbq01 sbq02 sbq03 sbq10 sbq11 sbq12 sbq13
+ sbq20 sbq21 sbq22 sbq23 sbq30 sbq31 sbq32 sbq33 > figures.txt

* integrator output just before each rising clock edge, from the first window to the end of the last,
* and phs in the middle of each window
option numdgt=10
let window = 0
dowhile window le 128
  let edge = start_at + window*1u - 20n
  meas tran vint_at find v(xafe.vint) at=$&edge
  let vint_edge{$&window} = vint_at
  print vint_edge{$&window} >> figures.txt
  if window lt 128
    let middle = start_at + window*1u + 0.25u
    meas tran phs_at find v(xafe.phs) at=$&middle
    let phs_window{$&window} = phs_at
    print phs_window{$&window} >> figures.txt
  end
  let window = window + 1
end
