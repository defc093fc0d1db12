name = "leaf"

[[spec]]
name = "delay"
figure = "resolve.delay_ns"
max = 10
unit = "ns"
