set num_threads=1
* supply.py fills each field in braces with the drain current of a switch that it finds by its nets
save {ix_switch} {is_switch} v(xafe.xbias.ns2)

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
  let ix = abs({ix_switch})
  let is = abs({is_switch})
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
