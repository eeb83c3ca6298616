# ----------------------------------------------------------------------------
# impedance.py   Loop filter values from its admittance
# ----------------------------------------------------------------------------

from collections import namedtuple

import numpy as np
from scipy.optimize import minimize_scalar

from .checks import increasing, series

Filter = namedtuple("Filter", "r1 c1 c2 residual")

RESIDUAL_LIMIT = 0.02


def filter_admittance(f, r1, c1, c2):
    """Admittance of R1 in series with C1, with C2 across both."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit_filter(f, admittance):
    """R1, C1 and C2 of the second-order filter that best match the admittance.

    For a trial time constant R1 C1 the admittance is linear in C1 and C2,
    which are solved by least squares with each point weighted by its own
    size. The time constant is searched over the swept band. A fit that
    misses any point by more than RESIDUAL_LIMIT raises.
    """
    f = increasing("frequencies", f, minimum=8)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != f.shape or not np.all(np.isfinite(admittance)):
        raise ValueError("admittance must be one finite value for each frequency")
    if f[0] <= 0 or np.any(np.abs(admittance) == 0):
        raise ValueError("frequencies and admittance must be non-zero")
    s = 2j * np.pi * f
    weight = 1 / np.abs(admittance)

    def solve(log_tau):
        tau = np.exp(log_tau)
        basis = np.stack((s, s / (1 + s * tau)), axis=1) * weight[:, None]
        target = admittance * weight
        stacked = np.concatenate((basis.real, basis.imag))
        values, *_ = np.linalg.lstsq(stacked, np.concatenate((target.real, target.imag)), rcond=None)
        miss = np.abs(basis @ values - target)
        return values, miss

    def cost(log_tau):
        return np.sum(solve(log_tau)[1] ** 2)

    # coarse scan first, since the cost can have a second dip
    grid = np.linspace(np.log(1 / (2 * np.pi * f[-1])), np.log(1 / (2 * np.pi * f[0])), 121)
    start = int(np.argmin([cost(x) for x in grid]))
    bounds = grid[max(start - 1, 0)], grid[min(start + 1, grid.size - 1)]
    best = minimize_scalar(cost, bounds=bounds, method="bounded", options={"xatol": 1e-7})
    (c2, c1), miss = solve(best.x)
    residual = float(np.max(miss))
    if c1 <= 0 or c2 <= 0 or residual > RESIDUAL_LIMIT:
        raise ValueError(f"no second-order filter fits the admittance (worst miss {residual:.3g})")
    return Filter(float(np.exp(best.x) / c1), float(c1), float(c2), residual)
