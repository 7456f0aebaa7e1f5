# The early START case of the design review, run outside CI by make early-start
include = "signoff/kenit.toml"
name = "kenit-early-start"

[[bench]]
name = "early_start"
deck = "tests/cases/early_start.sp"
cell = ["core"]
