# blocks: run time over the CI budget

**Seen.** The blocks bench at ss (`signoff sim signoff/coqtile.toml blocks --corner ss`, 8-core
machine under a load of about 7) spent 18 minutes of ngspice CPU time with its cold tables,
against a target of 8 CPU-minutes a corner: DCO table 112 s, charge kicks 68 s, TDC thresholds
384 s (about 130 conversions), divider p-step runs 365 s (750 and 400 MHz), cold DCO table and
TDC 133 s, the rest under 40 s. The first ss run took 539 s for its thresholds under a heavier
load.

**Cause.** Two runs carry most of it. Each TDC conversion is a transient of about 900 devices
from its operating point (2 to 4 s), and the thresholds to within 1 ps take a sweep in 8 ps
steps and two halvings of every bracket. The p-step bench simulates 24 counts at 750 and at
400 MHz (about 320 DCO cycles each at 50 steps a cycle).

**Fix.** Not yet. The cold and hot tables already bisect only the 1st, 16th and 32nd thresholds
and scale the rest from the corner's, take five fine codes only at the bands near 450-940 MHz,
and a corner already at -40 C or 125 C reuses its own tables. Thresholds to 2 ps would save
about a quarter of the TDC time; p-step runs of fewer counts would save most of theirs.
