# Input impedance of a 4-phase, 25% duty-cycle voltage-mode passive mixer, after
# Andrews and Molnar, IEEE Trans. Circuits and Systems I, 2010
import numpy as np

# 4-phase baseband scaling, N sin^2(pi/N) / pi^2 for N = 4
GAMMA_4PHASE = 2.0 / np.pi**2


def harmonics(highest=31):
    """Odd LO harmonics from 3 up, the ones a 4-phase mixer folds back to its input."""
    return np.arange(3, highest + 1, 2)


def coil_impedance(frequency, inductance, resistance):
    return resistance + 2j * np.pi * frequency * inductance


def tank_impedance(frequency, inductance, resistance, capacitance, conductance=0.0):
    """Series-loss coil in parallel with a capacitance and a conductance."""
    omega = 2 * np.pi * frequency
    admittance = (1 / coil_impedance(frequency, inductance, resistance)
                  + 1j * omega * capacitance + conductance)
    return 1 / admittance


def shunt_impedance(z_source, orders, r_switch):
    """Zsh = 1 / sum of 1 / (n^2 (Z(n fLO) + Rsw)), Z the source seen by the mixer."""
    z_source = np.asarray(z_source)
    orders = np.asarray(orders)
    return 1 / np.sum(1 / (orders**2 * (z_source + r_switch)))


def input_impedance(z_baseband, z_shunt, r_switch, gamma=GAMMA_4PHASE):
    """Rsw in series with gamma Zbb in parallel with Zsh."""
    z_folded = gamma * z_baseband
    return r_switch + z_folded * z_shunt / (z_folded + z_shunt)


def parallel_equivalent(impedance, frequency):
    """Parallel resistance and capacitance with the same admittance at one frequency."""
    admittance = 1 / impedance
    return 1 / admittance.real, admittance.imag / (2 * np.pi * frequency)
