import math

import numpy as np
import pytest

from sizing import cherry_hooper as ch

CASES = [
    # r1, r2, gmf, gm1, gm2, c1, cl, cgd2
    (480.0, 1500.0, 0.12e-3, 6.8e-3, 1.5e-3, 72e-15, 18e-15, 5.5e-15),
    (618.0, 491.0, 1.0e-3, 4.2e-3, 5.3e-3, 121e-15, 39e-15, 18e-15),
    (300.0, 300.0, 4.0e-3, 6.0e-3, 6.0e-3, 40e-15, 60e-15, 3e-15),
]


@pytest.mark.parametrize("case", CASES)
def test_closed_forms_match_the_node_solve(case):
    r1, r2, gmf, gm1, gm2, c1, cl, cgd2 = case
    k = ch.k_topology3(r1, r2, gmf, gm2)
    omega_n, xi = ch.nodal_poles(r1, r2, gmf, gm2, c1, cl, cgd2)
    assert omega_n == pytest.approx(ch.omega_n_topology3(k, c1, cl, cgd2), rel=1e-6)
    assert xi == pytest.approx(ch.damping_topology3(r1, r2, gmf, gm1, gm2, c1, cl, cgd2),
                               rel=1e-6)

    response = ch.nodal_response([1.0], r1, r2, gmf, gm1, gm2, c1, cl, cgd2)
    assert abs(response[0]) == pytest.approx(ch.dc_gain(gm1, gm2, k), rel=1e-6)
    assert omega_n ** 2 * ch.dc_gain(gm1, gm2, k) == pytest.approx(
        ch.gain_bandwidth(gm1, gm2, c1, cl, cgd2), rel=1e-6)


def test_printed_damping_differs_when_c1_and_cl_differ():
    r1, r2, gmf, gm1, gm2, c1, cl, cgd2 = CASES[1]
    k = ch.k_topology3(r1, r2, gmf, gm2)
    omega_n = ch.omega_n_topology3(k, c1, cl, cgd2)
    printed = 0.5 * omega_n * k * ((cl + cgd2) / r1 + (cl + cgd2) / r2
                                   + cgd2 * gm2 - cgd2 * gmf)
    _, solved = ch.nodal_poles(r1, r2, gmf, gm2, c1, cl, cgd2)
    assert abs(printed - solved) > 0.1


def test_feedback_elements_round_trip():
    gm1, gm2, c1, cl, cgd2 = 6.8e-3, 1.5e-3, 72e-15, 18e-15, 5.5e-15
    gain, xi, resistance = 6.0, 0.8, 250.0
    r1, r2, gmf = ch.feedback_elements(gm1, gm2, c1, cl, cgd2, gain, xi, resistance)
    k = ch.k_topology3(r1, r2, gmf, gm2)
    assert ch.dc_gain(gm1, gm2, k) == pytest.approx(gain, rel=1e-9)
    assert ch.input_resistance_topology3(r1, r2, gmf, gm2) == pytest.approx(resistance, rel=1e-9)
    assert ch.nodal_poles(r1, r2, gmf, gm2, c1, cl, cgd2)[1] == pytest.approx(xi, rel=1e-6)


def test_bandwidth_of_a_flat_response():
    omega_n = 2 * math.pi * 4e9
    frequencies = np.logspace(8, 11, 2000)
    s = 2j * math.pi * frequencies
    response = omega_n ** 2 / (s ** 2 + math.sqrt(2) * omega_n * s + omega_n ** 2)
    assert ch.bandwidth_3db(frequencies, response) == pytest.approx(4e9, rel=2e-3)
