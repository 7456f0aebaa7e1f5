kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "step_tt"
figure = "chan.step_mv"
min = 285
max = 315
unit = "mV"
corners = ["tt"]

[[spec]]
name = "step"
figure = "chan.step_mv"
min = 180
max = 480
unit = "mV"

[[spec]]
name = "linearity"
figure = "model.linearity_pct"
max = 1.5
unit = "% FS"

[[spec]]
name = "agreement"
figure = "model.agree_pct"
max = 3
unit = "%"

[[spec]]
name = "residual"
figure = "zero.residual_mv"
max = 4
unit = "mV"

[[spec]]
name = "residual_mc"
figure = "zero.residual_mv"
max = 4
unit = "mV"
samples = 3
corners = ["tt", "ff_cold"]

[[spec]]
name = "drift"
figure = "zero.drift_mv"
max = 200
unit = "mV"

[[spec]]
name = "drift_mc"
figure = "zero.drift_mv"
max = 200
unit = "mV"
samples = 3
corners = ["tt", "ff_cold"]

[[spec]]
name = "ripple"
figure = "ripple.ripple_pct"
max = 3
unit = "%"

[[spec]]
name = "noise"
figure = "noise.split_noise_uv"
max = 200
unit = "uV rms"

[[spec]]
name = "power"
figure = "chan.power_mw"
max = 6.5
unit = "mW"
corners = ["tt"]

[[spec]]
name = "pm_inv"
figure = "stab.pm_inv_deg"
min = 60
unit = "deg"

[[spec]]
name = "pm_noninv"
figure = "stab.pm_noninv_deg"
min = 60
unit = "deg"

[[spec]]
name = "pm_buf"
figure = "stab.pm_buf_deg"
min = 60
unit = "deg"

[[spec]]
name = "pm_vcm"
figure = "stab.pm_vcm_deg"
min = 60
unit = "deg"

[[spec]]
name = "flow_slack_slow"
figure = "flow.slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "ripple_stretch"
figure = "ripple.ripple_pct"
max = 1
unit = "%"
stretch = true
