import math
import tomllib
from pathlib import Path

import pytest

from sizing import cherry_hooper as ch

FIXTURE = Path(__file__).parent / "fixtures" / "wang_2009_section_7_3.toml"


@pytest.fixture(scope="module")
def example():
    with open(FIXTURE, "rb") as handle:
        return tomllib.load(handle)


def test_maximally_flat_omega_n_equals_bandwidth(example):
    omega_3db = 2 * math.pi * example["target"]["bandwidth_hz"]
    omega_n = ch.omega_n_from_bandwidth(omega_3db, example["target"]["xi"])
    assert omega_n == pytest.approx(omega_3db, rel=1e-12)


@pytest.mark.parametrize("xi", [0.4, 0.5, 1.0, 1.5])
def test_eq_7_11_lands_on_the_3db_point(xi):
    omega_3db = 2 * math.pi * 3e9
    omega_n = ch.omega_n_from_bandwidth(omega_3db, xi)
    magnitude = ch.second_order_magnitude(omega_3db, omega_n, xi)
    assert magnitude == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_eq_7_11_at_half_damping():
    # w3dB/wn = sqrt(1/2 + sqrt(5)/2) for xi = 0.5
    ratio = math.sqrt(0.5 + math.sqrt(5) / 2)
    assert ch.omega_n_from_bandwidth(ratio, 0.5) == pytest.approx(1.0, rel=1e-12)


def test_gain_bandwidth_target(example):
    target = example["target"]
    assert 20 * math.log10(target["gain"]) == pytest.approx(target["gain_db"], abs=0.05)
    product = ch.gain_bandwidth_target(target["gain"], 2 * math.pi * target["bandwidth_hz"],
                                       target["xi"])
    assert product == pytest.approx(target["gain_bandwidth"], rel=0.01)


def test_table_7_4_values(example):
    values = example["table_7_4"]
    k = ch.k_topology1(values["r1"], values["r2"], values["rf"], values["gmf"], values["gm2"])
    assert k == pytest.approx(78.4e3, rel=0.005)

    gain = ch.dc_gain(values["gm1"], values["gm2"], k)
    assert 20 * math.log10(gain) == pytest.approx(example["target"]["gain_db"], abs=0.5)

    resistance = ch.input_resistance_topology1(values["r1"], values["rf"], values["gmf"],
                                               values["gm2"])
    assert resistance == pytest.approx(163.4, rel=0.005)
