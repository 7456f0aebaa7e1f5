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
