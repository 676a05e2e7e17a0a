include = "tests/cases/wires2x_limits.toml"

[vars]
wires = "1x"

[spice]
include = ["analog/wires/$wires.sp"]

[[bench]]
name = "loop"
command = ".venv/bin/python benches/loop.py"
