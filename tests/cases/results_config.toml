include = "tests/cases/results_limits.toml"

[library]
cells = ["core", "bias", "clkgen", "comparator"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "function"
deck = "benches/function.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "clkgen"
deck = "benches/clkgen.sp"

[[bench]]
name = "comparator_offset"
deck = "benches/comparator_offset.sp"

[[bench]]
name = "decimator"
command = "python3 python/decimator_bench.py"

[[spec]]
name = "clkgen_gap_12"
figure = "clkgen.gap_12_ns"
min = 0.3
unit = "ns"

[[spec]]
name = "comparator_offset"
figure = "comparator_offset.offset_mv"
max = 50
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt"]
