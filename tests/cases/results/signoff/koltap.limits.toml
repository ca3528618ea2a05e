kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125

[[spec]]
name = "tap_spacing"
figure = "delay_loop.pre_main_ps"
min = 475
max = 525
unit = "ps"

[[spec]]
name = "read_eye_width"
figure = "model.read_eye_width_ui"
min = 0.25
unit = "UI"

[[spec]]
name = "read_eye_width_stretch"
figure = "model.read_eye_width_ui"
min = 0.35
unit = "UI"
stretch = true
