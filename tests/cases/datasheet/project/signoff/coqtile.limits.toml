# trimmed limits with known answers for tests/test_datasheet.py
kind = "models"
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

[[spec]]
name = "dco_fmin"
figure = "dco.fmin_mhz"
max = 390
unit = "MHz"
about = "DCO lowest frequency: lowest band, fine code 0"

[[spec]]
name = "dco_fmax"
figure = "dco.fmax_mhz"
min = 770
unit = "MHz"
about = "DCO highest frequency: highest band, full fine code"

[[spec]]
name = "dco_fine_monotonic"
figure = "dco.min_step_khz"
min = 20
unit = "kHz"
samples = 3
about = "least DCO step between adjacent fine codes, in every mismatch sample"

[[spec]]
name = "tdc_step"
figure = "tdc.step_ps"
max = 30
unit = "ps"
corners = ["ss"]
reason = "set at the slow corner"
about = "TDC mean step"

[[spec]]
name = "level_settle"
figure = "blocks.level_settle_us"
max = 4.0
unit = "us"
about = "level change 600 to 750 MHz and back (model)"

[[spec]]
name = "level_settle_2us"
figure = "blocks.level_settle_us"
max = 2.0
unit = "us"
stretch = true
about = "level change within 2 us (stretch)"

[[spec]]
name = "jitter"
figure = "blocks.jitter_ps"
max = 15
unit = "ps"
corners = ["ss"]
reason = "set at the slow corner"
about = "integrated jitter 10 kHz-25 MHz at 750 MHz (model)"

[[spec]]
name = "lock_spur"
figure = "blocks.lock_spur_dbc"
max = -35
unit = "dBc"
about = "largest spur of the 750 MHz output in lock (model)"
