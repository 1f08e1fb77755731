"""S-curve fitter"""

import math

import numpy as np
from scipy.optimize import least_squares
from scipy.special import ndtr


# A later point may fall back behind an earlier one by this many binomial sigmas of their pooled
# fraction before the curve counts as turning back
REVERSAL_SIGMAS = 4.0


class FitError(ValueError):
    pass


def _checked(points, fractions, trials):
    points = np.asarray(points, float)
    fractions = np.asarray(fractions, float)
    if points.ndim != 1 or points.shape != fractions.shape or points.size < 3:
        raise FitError("an s-curve needs three or more points, each with a hit fraction")
    if not (np.all(np.isfinite(points)) and np.all(np.isfinite(fractions))):
        raise FitError("an s-curve's points and fractions must be numbers")
    if np.any(fractions < 0) or np.any(fractions > 1):
        raise FitError("a hit fraction lies between 0 and 1")
    if np.unique(points).size != points.size:
        raise FitError("an s-curve's points must differ")
    exact = trials is None
    if exact:
        trials = np.ones_like(points)
    trials = np.broadcast_to(np.asarray(trials, float), points.shape)
    if np.any(trials <= 0):
        raise FitError("each point needs one or more trials")
    order = np.argsort(points)
    points, fractions, trials = points[order], fractions[order], trials[order]
    if not (fractions.min() < 0.5 < fractions.max()):
        raise FitError("an s-curve must cross half")
    if (turn := reversal(fractions, None if exact else trials)) > 0:
        raise FitError(f"the s-curve turns back by {turn:.3g} beyond its noise, so it is not monotonic")
    return points, fractions, trials


def reversal(fractions, trials):
    """How far the sorted curve turns back against its overall direction beyond the noise of the two
    points involved, or zero. Without trials the fractions are taken as exact."""
    direction = 1 if fractions[-1] > fractions[0] else -1
    back = direction * (fractions[:, None] - fractions[None, :])
    if trials is None:
        allowed = np.full(back.shape, 1e-9)
    else:
        pooled = (fractions[:, None] + fractions[None, :]) / 2
        allowed = REVERSAL_SIGMAS * np.sqrt(pooled * (1 - pooled) * (1 / trials[:, None] + 1 / trials[None, :]))
    later = np.triu(np.ones(back.shape, bool), k=1)
    return float(max(0.0, np.max(np.where(later, back - allowed, 0.0))))


def fit(points, fractions, trials=None):
    """Fit an error function to hit fractions against charge (rising) or against code (falling).
    The points may come in any order. Returns (centre, width, direction): the point that fires half
    the time, the rms width, and +1 for a rising curve or -1 for a falling one."""
    points, fractions, trials = _checked(points, fractions, trials)
    direction = 1 if fractions[-1] > fractions[0] else -1
    span = points[-1] - points[0]

    # Start at the first crossing of half, with a width of a tenth of the span
    above = fractions > 0.5 if direction > 0 else fractions < 0.5
    index = int(np.argmax(above))
    start = points[max(index - 1, 0)] + (points[index] - points[max(index - 1, 0)]) / 2

    weights = np.sqrt(trials)

    def residual(x):
        centre, log_width = x
        return weights * (ndtr(direction * (points - centre) / math.exp(log_width)) - fractions)

    result = least_squares(residual, [start, math.log(span / 10)], method="lm", max_nfev=2000)
    centre, width = float(result.x[0]), float(math.exp(result.x[1]))
    if not result.success or not (points[0] <= centre <= points[-1]) or not width < 10 * span:
        raise FitError("the error function did not fit the s-curve")
    return centre, width, direction
