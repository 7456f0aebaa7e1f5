include = "signoff/kenit.limits.toml"

[[spec]]
name = "vint_margin"
figure = "chan.vint_margin_mv"
min = 50
unit = "mV"

[[spec]]
name = "headroom_mc"
figure = "chan.vint_margin_mv"
min = 50
unit = "mV"
corners = ["ff_cold"]
samples = 3

[[spec]]
name = "vcm_rst_diff"
figure = "zero.vcm_rst_diff_uv"
min = -50
max = 50
unit = "uV"

[[spec]]
name = "pseudo_r_corner"
figure = "pseudo_r.pr_corner_hz"
max = 10
unit = "Hz"
