kind = "models"

[[cell]]
name = "pump"
layout = "build/layout/pump.gds"

[[bench]]
name = "loop"
command = "python3 benches/model.py --loop"
