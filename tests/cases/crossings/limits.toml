kind = "models"
kit = "sky130"

[models]
no_liberty = "an analog filter"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
figure = "step.gain"
min = 4.90
max = 5.10

[[spec]]
name = "step_delay"
figure = "step.delay_us"
max = 20
unit = "us"
stretch = true

[[spec]]
name = "supply_current"
figure = "step.idd_ua"
max = 300
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "atten_166k"
figure = "ripple.atten_db"
min = 60
