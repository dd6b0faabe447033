import numpy as np

from . import cherry_hooper as ch


def gain_bandwidth_grid(widths1, widths2, first, second, c1_fixed, cl_fixed):
    """A*wn^2 over the widths of M1 and M2 at fixed currents.

    first(width) and second(width) return the figures of one device (gm, cgs, cgd, cdd).
    c1_fixed and cl_fixed hold what does not move with W1 or W2 (feedback pair, resistors,
    DAC drains, the latch and wiring).
    """
    grid = np.zeros((len(widths2), len(widths1)))
    for row, width2 in enumerate(widths2):
        m2 = second(width2)
        for column, width1 in enumerate(widths1):
            m1 = first(width1)
            c1 = m1["cdd"] + m2["cgs"] + c1_fixed
            cl = m2["cdd"] - m2["cgd"] + cl_fixed
            grid[row, column] = ch.gain_bandwidth(m1["gm"], m2["gm"], c1, cl, m2["cgd"])
    return grid


def bound_mask(widths1, widths2, *bounds):
    """True where every bound(width1, width2) holds."""
    mask = np.ones((len(widths2), len(widths1)), dtype=bool)
    for bound in bounds:
        for row, width2 in enumerate(widths2):
            for column, width1 in enumerate(widths1):
                mask[row, column] &= bool(bound(width1, width2))
    return mask


def best_point(widths1, widths2, grid, mask):
    if not mask.any():
        raise ValueError("no width pair meets every bound")
    masked = np.where(mask, grid, -np.inf)
    row, column = np.unravel_index(np.argmax(masked), masked.shape)
    return widths1[column], widths2[row], grid[row, column]
