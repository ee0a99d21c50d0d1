# blocks: TDC thresholds predicted from the tap crossings

**Seen.** The first TDC measurement in the blocks bench took each threshold from one transient:
the instant each comparator's tap pair crosses, less its clock's delay after fb, less one
aperture delay common to all comparators, which a bisection of the 16th threshold fixed (about
80 ps at tt). Whole conversions then put the thresholds up to 10 ps away from that prediction
(thresholds 17 to 19 at tt: predicted 23, 38 and 53 ps, measured 15.4, 32.9 and 37.0 ps).

**Cause.** The tap pairs cross about 13 ps apart, evenly, but the decision of each comparator
also depends on what its neighbours' decisions do to the line and to the supply at the same
instant (the kickback of 32 StrongARMs firing together), so the aperture delay is not common. The
thresholds come in a pattern repeating every four codes (bins of about 15, 6.5, 23.5 and 13 ps
from threshold 16 up at tt), which the tap crossings do not show.

**Fix.** Every threshold is bracketed by whole conversions: a sweep in 8 ps steps, then bisection
of every bracket to 2 ps or less (`tdc_thresholds`). The TDC's uneven bins themselves are the
TDC's (known as DNL pairs).
