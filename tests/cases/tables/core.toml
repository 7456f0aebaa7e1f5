kind = "analog"
kit = "sky130"

[[spec]]
name = "idle_balance"
figure = "core_idle.balance_pct"
min = -2
max = 2
unit = "%"
