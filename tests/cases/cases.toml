# Cases of the design review that run outside CI (make cases)
include = "signoff/kenit.toml"
name = "kenit-cases"

# A START 2 us after the RST_N release, then the normal START after DONE
[[bench]]
name = "early_start"
deck = "tests/cases/early_start.sp"
cell = ["core"]

# A measurement of 1 V bursts, then one of 150 mV bursts after DONE
[[bench]]
name = "overload"
deck = "tests/cases/overload.sp"
cell = ["core"]
