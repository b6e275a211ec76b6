# ------------------------------------------------------------------------
# equations.py  cluster count, sample count and yield
# ------------------------------------------------------------------------

import math

import numpy as np
from scipy.stats import norm

# ------------------------------------------------------------------------
# limits on the 3 sigma footing
# ------------------------------------------------------------------------
SNM_MIN_MV = 80.0
WRITE_MIN_MV = 200.0
OFFSET_MAX_MV = 45.0
READ_CURRENT_MIN_UA = 15.0

# acceptance of the final design
ACCEPT_SIGMAS = 3.8
OFFSET_SIGMA_MAX_MV = 12.0


def cluster_count(generation, first_feasible, generations, most, alpha):
    if first_feasible is None or generation < first_feasible:
        return 0
    if first_feasible >= generations:
        return most
    decay = math.exp(-alpha * (generation - first_feasible) / (generations - first_feasible))
    return math.ceil(most * decay)


def sample_count(target_yield, confidence_sigmas, error, cap=200):
    count = (confidence_sigmas / error) ** 2 * target_yield * (1 - target_yield)
    return min(cap, math.ceil(count - 1e-9))


def constraint_miss(snm_mv, write_mv, offset_mv, read_ua):
    """Normalised shortfall of the nominal figures, zero when all are met."""
    misses = (
        (SNM_MIN_MV - snm_mv) / SNM_MIN_MV,
        (WRITE_MIN_MV - write_mv) / WRITE_MIN_MV,
        (abs(offset_mv) - OFFSET_MAX_MV) / OFFSET_MAX_MV,
        (READ_CURRENT_MIN_UA - read_ua) / READ_CURRENT_MIN_UA,
    )
    return sum(max(0.0, miss) for miss in misses)


# ------------------------------------------------------------------------
# yield per sample
# ------------------------------------------------------------------------
def log_tails(snm, write, offset):
    """Log probabilities that one sample meets each limit.

    Each argument is a (mean, sigma) pair in mV. logcdf keeps designs far
    beyond 8 sigma apart, where the plain probabilities all round to 1.
    """
    snm_mean, snm_sigma = snm
    write_mean, write_sigma = write
    offset_mean, offset_sigma = offset
    snm_term = norm.logcdf((snm_mean - SNM_MIN_MV) / snm_sigma)
    write_term = norm.logcdf((write_mean - WRITE_MIN_MV) / write_sigma)
    upper = norm.sf((OFFSET_MAX_MV - offset_mean) / offset_sigma)
    lower = norm.cdf((-OFFSET_MAX_MV - offset_mean) / offset_sigma)
    offset_term = math.log1p(-min(upper + lower, 1.0)) if upper + lower < 1.0 else -math.inf
    return float(snm_term), float(write_term), float(offset_term)


def yield_score(snm, write, offset):
    """Sum of the log tail probabilities, the ranking figure."""
    return sum(log_tails(snm, write, offset))


def sample_yield(snm, write, offset):
    return math.exp(yield_score(snm, write, offset))


def statistics(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise ValueError("need at least two samples for a sigma")
    return float(values.mean()), float(values.std(ddof=1))


def pass_fraction(snm_values, write_values, offset_values):
    snm_values = np.asarray(snm_values, dtype=float)
    write_values = np.asarray(write_values, dtype=float)
    offset_values = np.asarray(offset_values, dtype=float)
    passed = (snm_values >= SNM_MIN_MV) & (write_values >= WRITE_MIN_MV) & (np.abs(offset_values) <= OFFSET_MAX_MV)
    return float(passed.mean())


def accepted(snm, write, offset):
    """Mean minus 3.8 sigma within the SNM and write limits, offset sigma at most 12 mV."""
    return (
        snm[0] - ACCEPT_SIGMAS * snm[1] >= SNM_MIN_MV
        and write[0] - ACCEPT_SIGMAS * write[1] >= WRITE_MIN_MV
        and offset[1] <= OFFSET_SIGMA_MAX_MV
    )
