include = "tests/cases/cpu_limits.toml"

[[cell]]
name = "pump"
layout = "build/layout/pump.gds"

[[bench]]
name = "vco"
deck = "benches/vco.sp"

[[bench]]
name = "loop"
command = "python3 benches/model.py --loop"

[[fault]]
name = "half"
patch = "tests/faults/half.patch"
