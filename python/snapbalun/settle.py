import argparse

import numpy as np

from snapbalun import wrdata


def settle_time(time, signal, release, tolerance=0.01, tail=0.02):
    """Last time after release that signal lies outside tolerance of its settled value.

    The settled value is the mean over the final tail share of the record, which must be
    flat within a tenth of the tolerance, so a record that has not settled fails.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    last = time >= time[-1] - tail * (time[-1] - time[0])
    if np.count_nonzero(last) < 2:
        raise ValueError("too few points in the record's tail")
    final = float(np.mean(signal[last]))
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("the settled value is zero, so a relative band is undefined")
    if np.ptp(signal[last]) > 0.1 * band:
        raise ValueError("the record has not settled by its end")
    after = time >= release
    outside = after & (np.abs(signal - final) > band)
    if not np.any(outside):
        return 0.0
    index = np.nonzero(outside)[0][-1]
    if index + 1 >= len(time):
        raise ValueError("the signal is outside its band at the end")
    return float(time[index + 1] - release)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="wrdata file of the signals, real")
    parser.add_argument("names", nargs="+", help="the signals' names, in the file's order")
    parser.add_argument("--release", type=float, required=True, help="pd's falling edge, s")
    args = parser.parse_args(argv)

    path = wrdata.run_file(args.data)
    time, columns = wrdata.read(path, args.names, complex_values=False)
    worst = 0.0
    for name in args.names:
        value = settle_time(time, columns[name], args.release)
        print(f"settle_{name}_ns = {value * 1e9:.2f}")
        worst = max(worst, value)
    print(f"settle_ns = {worst * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "settle")
