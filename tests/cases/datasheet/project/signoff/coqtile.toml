include = "signoff/coqtile.limits.toml"

[library]
cells = ["dco_ring", "tdc_line"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "tdc_line"
layout = "build/gds/tdc_line.gds"

[[bench]]
name = "dco"
deck = "benches/dco.sp"

[[bench]]
name = "tdc"
deck = "benches/tdc.sp"

[[bench]]
name = "blocks"
command = "python3 benches/run.py blocks"
cell = ["dco_ring", "tdc_line"]
