# ------------------------------------------------------------------------
# equations.py  read path and failure tail equations
# ------------------------------------------------------------------------

import math


# ------------------------------------------------------------------------
# read path
# ------------------------------------------------------------------------

def window(wordline_end, wordline):
    """Time the far-end wordline stays above half supply, both from the chain
    input. The chain ends the wordline before se fires, so the bitline stops
    discharging at the wordline's fall."""
    return wordline_end - wordline


def split(cell_current, window_s, capacitance):
    return cell_current * window_s / capacitance


def access(clock, chain, se_buffer, sense, output):
    return clock + chain + se_buffer + sense + output


def error_percent(model, transistor):
    if transistor <= 0:
        raise ValueError(f"transistor access {transistor} is not positive")
    return 100 * abs(model - transistor) / transistor


class Bitline:
    """Charge taken from one bitline against its drop below vdd, from a
    ramp of the line. swings in V rise from 0, charges in C."""

    def __init__(self, swings, charges):
        if len(swings) != len(charges) or len(swings) < 3:
            raise ValueError("bitline tables need three or more equal-length columns")
        if swings[0] != 0 or any(b <= a for a, b in zip(swings, swings[1:])):
            raise ValueError("bitline swings must start at 0 and rise")
        self.swings = list(swings)
        self.charges = list(charges)

    def capacitance(self, swing):
        """Charge over the drop divided by the drop, the first step's for no drop,
        the whole ramp's beyond its end."""
        swing = min(max(swing, self.swings[1]), self.swings[-1])
        return interpolate(swing, self.swings, self.charges) / swing

    def settled_split(self, cell_current, window_s, rounds=50, tolerance=1e-5):
        """split = I_cell window / C_BL, with C_BL taken over the split itself."""
        guess = split(cell_current, window_s, self.capacitance(0))
        for _ in range(rounds):
            value = split(cell_current, window_s, self.capacitance(abs(guess)))
            if abs(value - guess) < tolerance:
                return value
            guess = value
        raise RuntimeError(f"bitline split did not settle in {rounds} rounds")


# ------------------------------------------------------------------------
# tables and picks
# ------------------------------------------------------------------------

def interpolate(x, xs, ys):
    """Piecewise linear through (xs, ys), extended from the end pairs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("interpolation needs two or more points")
    pairs = sorted(zip(xs, ys))
    if any(b[0] == a[0] for a, b in zip(pairs, pairs[1:])):
        raise ValueError("interpolation points repeat an x value")
    for index in range(1, len(pairs) - 1):
        if x < pairs[index][0]:
            break
    else:
        index = len(pairs) - 1
    (x0, y0), (x1, y1) = pairs[index - 1], pairs[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def smallest(values):
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return min(values)


# ------------------------------------------------------------------------
# mismatch and tails
# ------------------------------------------------------------------------

def central_difference(plus, minus, step):
    return (plus - minus) / (2 * step)


def rss(sensitivities, sigmas):
    """sqrt(sum (S_i sigma_i)^2)"""
    if len(sensitivities) != len(sigmas):
        raise ValueError("one sigma for each sensitivity")
    return math.sqrt(sum((s * g) ** 2 for s, g in zip(sensitivities, sigmas)))


def tail(mean, sigma):
    """Probability that a Gaussian figure of this mean and sigma is below zero."""
    if not sigma > 0:
        raise ValueError(f"sigma {sigma} is not positive")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))


def sense_tails(split_high, split_low, offset_mean, offset_sigma, noise_sigma):
    """Failure of a read of 1 (bl above blb by split_high) and of 0 (bl below
    blb by split_low), the amplifier deciding bl above blb when bl - blb
    exceeds its offset plus noise."""
    sigma = math.sqrt(offset_sigma ** 2 + noise_sigma ** 2)
    return tail(split_high - offset_mean, sigma), tail(split_low + offset_mean, sigma)
