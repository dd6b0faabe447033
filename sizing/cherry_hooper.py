import math

import numpy as np

BOLTZMANN = 1.380649e-23


# SECOND-ORDER RESPONSE

def omega_n_from_bandwidth(omega_3db, xi):
    """Eq. 7.11 of the Wang thesis."""
    shape = 1.0 - 2.0 * xi ** 2
    return omega_3db / math.sqrt(math.sqrt(shape ** 2 + 1.0) + shape)


def bandwidth_from_omega_n(omega_n, xi):
    shape = 1.0 - 2.0 * xi ** 2
    return omega_n * math.sqrt(math.sqrt(shape ** 2 + 1.0) + shape)


def second_order_magnitude(omega, omega_n, xi):
    return omega_n ** 2 / abs(complex(omega_n ** 2 - omega ** 2, 2.0 * xi * omega_n * omega))


def gain_bandwidth_target(gain, omega_3db, xi):
    return gain * omega_n_from_bandwidth(omega_3db, xi) ** 2


# TOPOLOGY 1 (source-follower feedback, the thesis's worked example)

def k_topology1(r1, r2, rf, gmf, gm2):
    return (r1 + r2) * (1.0 / gmf + rf) / (1.0 + gm2 * r1)


def input_resistance_topology1(r1, rf, gmf, gm2):
    return (1.0 / gmf + rf) / (1.0 + gm2 * r1)


# TOPOLOGY 3 (common-source feedback)

def capacitance_sum(c1, cl, cgd2):
    return c1 * cl + c1 * cgd2 + cl * cgd2


def gain_bandwidth(gm1, gm2, c1, cl, cgd2):
    return gm1 * gm2 / capacitance_sum(c1, cl, cgd2)


def loop_gain(r1, r2, gmf, gm2):
    return gmf * gm2 * r1 * r2


def k_topology3(r1, r2, gmf, gm2):
    return r1 * r2 / (1.0 + loop_gain(r1, r2, gmf, gm2))


def dc_gain(gm1, gm2, k):
    return gm1 * gm2 * k


def omega_n_topology3(k, c1, cl, cgd2):
    return 1.0 / math.sqrt(k * capacitance_sum(c1, cl, cgd2))


def damping_topology3(r1, r2, gmf, gm1, gm2, c1, cl, cgd2):
    """Damping from the two node equations, with C1 (not CL) in the 1/R2 term."""
    k = k_topology3(r1, r2, gmf, gm2)
    omega_n = omega_n_topology3(k, c1, cl, cgd2)
    bracket = (cl + cgd2) / r1 + (c1 + cgd2) / r2 + cgd2 * (gm2 - gmf)
    return 0.5 * omega_n * k * bracket


def input_resistance_topology3(r1, r2, gmf, gm2):
    return r1 / (1.0 + loop_gain(r1, r2, gmf, gm2))


def feedback_elements(gm1, gm2, c1, cl, cgd2, gain, xi, input_resistance):
    """R1, R2 and gmf from K, the damping and the closed-loop input resistance.

    The input resistance equals K/R2, so it fixes R2. With K held, the damping is
    linear in 1/R1 once gmf is written as (1/K - 1/(R1 R2))/gm2.
    """
    k = gain / (gm1 * gm2)
    r2 = k / input_resistance
    omega_n = omega_n_topology3(k, c1, cl, cgd2)
    g2 = 1.0 / r2
    rest = 2.0 * xi / (omega_n * k) - g2 * (c1 + cgd2) - cgd2 * gm2 + cgd2 / (k * gm2)
    g1 = rest / (cl + cgd2 + cgd2 * g2 / gm2)
    if g1 <= 0:
        raise ValueError("damping too low for this K and R2: R1 would be negative")
    r1 = 1.0 / g1
    gmf = (1.0 / k - g1 * g2) / gm2
    if gmf < 0:
        raise ValueError("K above R1 R2: the loop would need a negative gmf")
    return r1, r2, gmf


# NODAL SOLVE

def node_matrix(s, r1, r2, gmf, gm2, c1, cl, cgd2):
    """Half-circuit admittance matrix of X and Y; the crossed Mf feeds -Y back to X."""
    return np.array([[1.0 / r1 + s * (c1 + cgd2), -s * cgd2 - gmf],
                     [gm2 - s * cgd2, 1.0 / r2 + s * (cl + cgd2)]])


def nodal_response(frequencies, r1, r2, gmf, gm1, gm2, c1, cl, cgd2, input_pole=None):
    """Output over input of the half circuit, solved node by node at each frequency."""
    response = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        matrix = node_matrix(s, r1, r2, gmf, gm2, c1, cl, cgd2)
        drive = np.array([-gm1, 0.0])
        vx, vy = np.linalg.solve(matrix, drive)
        if input_pole:
            vy = vy / (1.0 + s / input_pole)
        response.append(vy)
    return np.array(response)


def nodal_poles(r1, r2, gmf, gm2, c1, cl, cgd2):
    """Natural frequency and damping from the roots of the node determinant."""
    points = np.array([0.0, 1e9, -1e9]) * 1e2
    values = [np.linalg.det(node_matrix(s, r1, r2, gmf, gm2, c1, cl, cgd2)) for s in points]
    coefficients = np.polyfit(points, values, 2)
    roots = np.roots(coefficients)
    omega_n = math.sqrt(abs(roots[0] * roots[1]))
    xi = -float(np.real(roots[0] + roots[1])) / (2.0 * omega_n)
    return omega_n, xi


def bandwidth_3db(frequencies, response):
    magnitude = np.abs(response) / abs(response[0])
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if len(below) == 0:
        raise ValueError("response never falls 3 dB inside the sweep")
    index = below[0]
    if index == 0:
        return frequencies[0]
    low, high = magnitude[index - 1], magnitude[index]
    fraction = (low - 1.0 / math.sqrt(2.0)) / (low - high)
    return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction


# NOISE (Table 7.3, topology 3, each term kept)

def input_noise_density(gm1, gm2, gmf, r1, r2, temperature=300.15, gamma=1.0, series=0.0):
    """Differential input-referred noise density in V^2/Hz for the full pair."""
    four_kt = 4.0 * BOLTZMANN * temperature
    half = (four_kt * gamma / gm1 + four_kt / (r1 * gm1 ** 2) + four_kt * gamma * gmf / gm1 ** 2
            + four_kt * gamma / (gm2 * gm1 ** 2 * r1 ** 2) + four_kt / (gm1 ** 2 * r1 ** 2 * gm2 ** 2 * r2)
            + four_kt * series)
    return 2.0 * half


def noise_bandwidth(omega_n, xi):
    """Noise bandwidth in Hz of the second-order low pass."""
    return omega_n / (8.0 * xi)
