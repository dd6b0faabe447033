import math

import numpy as np
import pytest

from sizing.search import best_point, bound_mask, gain_bandwidth_grid

# gm grows as sqrt(W) and only the drain scales with W, so gm/(c W + c0) peaks at W = c0/c.
SLOPE = 1e-15
C1_FIXED = 30e-15
CL_FIXED = 12e-15


def device(width):
    return {"gm": 1e-3 * math.sqrt(width), "cgs": 0.0, "cgd": 0.0, "cdd": SLOPE * width}


WIDTHS1 = np.arange(1.0, 80.1, 1.0)
WIDTHS2 = np.arange(1.0, 40.1, 1.0)


def test_search_finds_the_known_optimum():
    grid = gain_bandwidth_grid(WIDTHS1, WIDTHS2, device, device, C1_FIXED, CL_FIXED)
    mask = bound_mask(WIDTHS1, WIDTHS2)
    width1, width2, value = best_point(WIDTHS1, WIDTHS2, grid, mask)
    assert (width1, width2) == pytest.approx((C1_FIXED / SLOPE, CL_FIXED / SLOPE))
    expected = 1e-6 * math.sqrt(width1 * width2) / (2 * C1_FIXED * 2 * CL_FIXED)
    assert value == pytest.approx(expected, rel=1e-9)


def test_bound_moves_the_optimum_to_its_edge():
    grid = gain_bandwidth_grid(WIDTHS1, WIDTHS2, device, device, C1_FIXED, CL_FIXED)
    mask = bound_mask(WIDTHS1, WIDTHS2, lambda w1, w2: w1 >= 50.0)
    width1, width2, _ = best_point(WIDTHS1, WIDTHS2, grid, mask)
    assert (width1, width2) == pytest.approx((50.0, CL_FIXED / SLOPE))


def test_empty_region_raises():
    grid = gain_bandwidth_grid(WIDTHS1, WIDTHS2, device, device, C1_FIXED, CL_FIXED)
    mask = bound_mask(WIDTHS1, WIDTHS2, lambda w1, w2: False)
    with pytest.raises(ValueError):
        best_point(WIDTHS1, WIDTHS2, grid, mask)
