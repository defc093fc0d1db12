name = "tiny"

[[spec]]
name = "settle"
figure = "start.settle_us"
max = 10
unit = "us"
at = {vdd = [1.62, 1.98]}

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 60
unit = "deg"

[[spec]]
name = "spread"
figure = "bench.spread_c"
max = 6
unit = "C"
samples = 30
statistic = "3sigma"

[[spec]]
name = "energy"
figure = "bench.energy_nJ"
max = 30
unit = "nJ"
stretch = true
corners = ["tt"]

[[spec]]
name = "mid"
figure = "bench.mid_c"
max = 0.5
unit = "C"
stretch = true

[[spec]]
name = "drift"
figure = "bench.drift_c"
max = 1
unit = "C"
