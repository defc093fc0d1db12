* tian's two runs: voltage, then current injected at probe_a
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 50 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 1g

* loop gain from both runs
let v_first = ac1.v(probe_a)
let i_first = ac1.i(vprobe)
let v_second = ac2.v(probe_a)
let i_second = ac2.i(vprobe)
let tloop = -1/(1 - 1/(2*(i_first*v_second - v_first*i_second) + v_first + i_second))
let phase_deg = 180/pi*cph(tloop)

* gain and phase where the loop gain peaks. An integrating loop loses gain below the corner of
* its feedback capacitor with the resistance at the summing node, so the sweep's first point can
* lie on a rising slope.
let magnitude_db = db(tloop)
let gain_db = vecmax(magnitude_db)
let at_peak = magnitude_db ge gain_db
let phase_peak = mean(phase_deg*at_peak)/mean(at_peak)

* a failed measure keeps its old value, so each one starts from a value that cannot pass
let ugf_hz = -1
meas ac ugf_hz when vdb(tloop)=0 fall=1
let phase_ugf = 1000
meas ac phase_ugf find phase_deg at=ugf_hz

let sign_ok = abs(phase_peak) lt 30
let found_ok = (ugf_hz gt 0) and (phase_ugf lt 999)
print gain_db phase_peak
if op1.state_ok and sign_ok and found_ok
  let ugf_MHz = ugf_hz/1e6
  let pm_deg = 180 + phase_ugf
  print ugf_MHz pm_deg
else
  echo error: bias not in its good state, loop sign wrong, or no unity crossing
end
