kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40

[library]
cells = ["tdc_line"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[bench]]
name = "tdc_line"
deck = "benches/tdc_line.sp"

[[spec]]
name = "line_tap_step"
figure = "tdc_line.tap_step_ps"
max = 26
min = 10
unit = "ps"
cell = "tdc_line"
about = "mean delay between adjacent taps of the drawn lines (extracted)"
