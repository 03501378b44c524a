[[spec]]
name = "held_error"
figure = "held.error_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "pm_hold"
figure = "loop.pm_hold_deg"
min = 60
unit = "deg"
