include = "signoff/demo.limits.toml"

[[spec]]
name = "integrate_window"
figure = "clkgen.integrate_min_ns"
min = 30
unit = "ns"
about = "Integrate part of the phase"

[[bench]]
name = "tone"
deck = "benches/tone.sp"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "loop"
command = "python3 benches/loop.py"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "noise"
command = "python3 benches/noise.py"

[[bench]]
name = "clkgen"
deck = "benches/clkgen.sp"
