# coqtile review table

The findings of the design review of the plan (R1-R10, in the review document of the
architecture) and what in this project shows each fixed. "open" says what is missing.
Cases of the second review of the plan are in doc/design_review.rst.

| finding | what shows it | status |
|---|---|---|
| R1 loop gains ignored the loop delay | narrow/wide gears in rtl/pi_filter.sv (g 0.15 / 0.30, beta/alpha 2^-6 / 2^-4), gear-down on settling; the model's -3 dB, peaking and pole radius per gear | open: the model is not built; gears built |
| R2 gain trim measured 1/alpha | trim not built | open: gain trim not built |
| R3 TDC zero offset by the stop tree | tdc_split drives start through a copy of the stop tree; tdc bench prints zero_ps at every corner; loop static error | see tdc rows |
| R4 loop bench start and windows | benches/run.py: wide-gear start, step at cycle 90 counted only after 32 locked cycles, windows 140-160 | see loop figures |
| R5 level change restored mid-code fine | level change not built | open: register block not built |
| R6 level change stepped the phase | p, band, fine registered on eoc (rtl) | open: no level change run yet |
| R7 drift and re-search on the running clock | clk_out gated by the kit clock gate until first lock (outbuf, clk_en) | open: drift re-centring not built |
| R8 TDC step had no room at ss | min-length line, ladder segments <= 400 ohm; tdc rows at every corner | see tdc rows |
| R9 DCO top band margin | floorplan wire loads in dco_ring; dco bench at ss | see dco rows |
| R10 CI time | settle + tran10 in CI, whole loop by `make loop`, recorded in runs/ | see CI time |
