[[spec]]
name = "spread_high"
figure = "bench.high"
max = 10

[[spec]]
name = "spread_low"
figure = "bench.low"
min = 5
