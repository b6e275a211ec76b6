# ------------------------------------------------------------------------
# population.py  variable bounds, area and the table-made first population
# ------------------------------------------------------------------------

import numpy as np
from scipy.stats import qmc

from rowsieve.sizing.netlists import SIZES
from rowsieve.sizing.tables import Table

GRID = 0.01
VDD = 1.62

# bounds in um, in the order of SIZES
LOWER = np.array([0.42, 0.15, 0.42, 0.15, 0.42, 0.15, 0.42, 0.15, 0.42, 0.15, 0.42, 0.15])
UPPER = np.array([2.00, 0.50, 1.50, 0.50, 1.00, 0.50, 8.00, 1.00, 6.00, 0.50, 4.00, 0.50])

# the four reset devices are fixed at 0.42 by 0.15
RESET_AREA = 4 * 0.42 * 0.15
CELLS = 16


def snap(values):
    return np.clip(np.round(np.asarray(values, dtype=float) / GRID) * GRID, LOWER, UPPER)


def as_dict(values):
    return {name: float(value) for name, value in zip(SIZES, values)}


def area(sizes):
    """Active area in um2, the sum of W*L of 16 bitcells and one sense amplifier."""
    s = sizes if isinstance(sizes, dict) else as_dict(sizes)
    cell = 2 * (s["pd_w"] * s["pd_l"] + s["pg_w"] * s["pg_l"] + s["pu_w"] * s["pu_l"])
    sense = (2 * s["sa_in_w"] * s["sa_in_l"] + s["sa_tail_w"] * s["sa_tail_l"]
             + 4 * s["sa_latch_w"] * s["sa_latch_l"] + RESET_AREA)
    return CELLS * cell + sense


def first_population(count, seed):
    """Sizes from design ratios through the gm/ID tables.

    Each candidate draws, by Latin hypercube, an access width and the
    lengths, a cell ratio (pull-down over access current) and a pull-up
    ratio (pull-up over access current), which the tables' current per
    width at full gate drive turn into widths. The sense amplifier draws a
    tail width, an input gm/ID and a latch delay. The tail current at full
    drive, split over the pair at the drawn gm/ID, sets the input width, and
    the latch takes the longest table length whose intrinsic delay (cgg vdd
    over id at full drive) stays within the drawn delay.
    """
    nfet, pfet = Table("nfet_01v8"), Table("pfet_01v8")
    short = (0.15, 0.18, 0.25)
    draws = qmc.LatinHypercube(d=12, seed=seed).random(count)
    population = []
    for u in draws:
        pick = lambda value, choices: choices[min(int(value * len(choices)), len(choices) - 1)]
        pg_w = 0.42 + u[0] * 0.38
        pg_l, pd_l, pu_l = pick(u[1], short), pick(u[2], short), pick(u[3], short)
        cell_ratio = 1.3 + u[4] * 1.7
        pull_up_ratio = 0.1 + u[5] * 0.35
        access = nfet.current_per_width(pg_l, VDD) * pg_w
        pd_w = cell_ratio * access / nfet.current_per_width(pd_l, VDD)
        pu_w = pull_up_ratio * access / pfet.current_per_width(pu_l, VDD)

        tail_w = 0.6 + u[6] * 2.4
        tail_l = pick(u[7], short[:2])
        gm_id = 2.5 + u[8] * 4.5
        in_l = pick(u[9], (0.15, 0.25, 0.35, 0.5))
        tail_current = nfet.current_per_width(tail_l, VDD) * tail_w
        in_w = tail_current / 2 / nfet.current_at_gm_id(in_l, gm_id)
        fastest = nfet.delay(0.15, VDD)
        target = fastest * (1 + 3 * u[10])
        latch_l = max([length for length in nfet.lengths if nfet.delay(length, VDD) <= target] or [0.15])
        latch_w = (0.3 + 0.7 * u[11]) * in_w

        population.append(snap([pd_w, pd_l, pg_w, pg_l, pu_w, pu_l,
                                in_w, in_l, tail_w, tail_l, latch_w, latch_l]))
    return np.array(population)
