"""The one exception of the measurement package.

Every function in meas raises MeasError when it cannot measure what it is asked
for: a missing file or column, an empty, non-finite or non-monotonic trace, a
trace that never crosses its threshold, or too few edges.  A check that cannot
run must fail, so no function returns a zero, a NaN or an empty result instead.
"""


class MeasError(Exception):
    """A measurement could not be made from the given input."""
