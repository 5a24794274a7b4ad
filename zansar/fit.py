# ------------------------------------------------------------------------------
# fit.py   straight-line fit of codes against input
# ------------------------------------------------------------------------------

import numpy as np


def straight_line(inputs, codes):
    """Least-squares line through the codes, as (slope, intercept, residuals)."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("inputs and codes must be two lists of the same length")
    if x.size < 3:
        raise ValueError("a fit needs at least three points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("inputs and codes must be finite")
    if np.ptp(x) == 0:
        raise ValueError("the inputs must not all be equal")
    slope, intercept = np.polyfit(x, y, 1)
    return slope, intercept, y - (slope * x + intercept)
