import numpy as np
import pytest

from snapbalun import mixer


def test_flat_source_gives_the_4_3_factor():
    orders = mixer.harmonics(20001)
    z_shunt = mixer.shunt_impedance(np.full(orders.shape, 50.0), orders, 20.0)
    assert z_shunt.real == pytest.approx(70.0 / (np.pi ** 2 / 8 - 1), rel=1e-3)
    assert abs(z_shunt.imag) < 1e-9


def test_harmonics_are_odd_from_three():
    assert list(mixer.harmonics(9)) == [3, 5, 7, 9]


def test_higher_orders_weigh_by_n_squared():
    orders = np.array([3, 5])
    z_source = np.array([0.0, 1e12])
    assert mixer.shunt_impedance(z_source, orders, 100.0).real == pytest.approx(900.0, rel=1e-6)


def test_input_impedance_known_answer():
    z_in = mixer.input_impedance(10e3, 500.0, 100.0)
    folded = 2 / np.pi ** 2 * 10e3
    assert z_in == pytest.approx(100.0 + folded * 500.0 / (folded + 500.0), rel=1e-12)
    assert mixer.input_impedance(10e3, 500.0, 100.0, gamma=1.0) == pytest.approx(100 + 10e3 * 500 / 10.5e3)


def test_parallel_equivalent_round_trip():
    frequency = 2.44e9
    resistance, capacitance = mixer.parallel_equivalent(495 - 109j, frequency)
    admittance = 1 / resistance + 2j * np.pi * frequency * capacitance
    assert 1 / admittance == pytest.approx(495 - 109j, rel=1e-12)
    assert capacitance > 0


def test_tank_is_resistive_at_resonance():
    inductance, capacitance = 8.5e-9, 1e-12
    frequency = 1 / (2 * np.pi * np.sqrt(inductance * capacitance))
    z_tank = mixer.tank_impedance(frequency, inductance, 0.0, capacitance, conductance=1 / 600.0)
    assert z_tank == pytest.approx(600.0, rel=1e-9)
