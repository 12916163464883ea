import argparse

import numpy as np
import skrf

from snapbalun import wrdata

PORT_NAMES = ["S_%d_%d" % (row, col) for row in (1, 2, 3) for col in (1, 2, 3)]


def mixed_mode(frequency, s, z0=50.0):
    """Two-port from the single-ended input to the differential output.

    s has shape (points, 3, 3) with ports ordered rfin, outp, outn, each at z0.
    The result has port 1 at rfin (z0) and port 2 differential (2 z0).
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)
    network.renumber([0, 1, 2], [2, 0, 1])
    network.se2gmm(p=1)
    return network.s[:, [2, 0]][:, :, [2, 0]]


def rollett(s2):
    """Rollett K and |delta| of a two-port, point by point."""
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))
    return k, abs(delta)


def figures(frequency, s, band=(2.400e9, 2.4835e9), span=(0.1e9, 10e9)):
    s2 = mixed_mode(frequency, s)
    k, delta = rollett(s2)
    in_band = wrdata.in_band(frequency, *band)
    in_span = wrdata.in_band(frequency, *span)
    return {
        "s11_max_db": float(np.max(20 * np.log10(abs(s2[in_band, 0, 0])))),
        "k_min": float(np.min(k[in_span])),
        "delta_max": float(np.max(delta[in_span])),
        "sdd21_min_db": float(np.min(20 * np.log10(abs(s2[in_band, 1, 0])))),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="wrdata file of S_1_1 ... S_3_3, row by row")
    args = parser.parse_args(argv)

    path = wrdata.run_file(args.data)
    frequency, columns = wrdata.read(path, PORT_NAMES, complex_values=True)
    s = np.stack([columns[name] for name in PORT_NAMES], axis=1).reshape(-1, 3, 3)
    for name, value in figures(frequency, s).items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "sparams")
