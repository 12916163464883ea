import argparse

import numpy as np

from snapbalun import rx, wrdata

NAMES = ["i_diff", "q_diff", "rf_v", "rf_i", "lo_frequency", "tone_frequency", "record_start", "record_stop"]


def constant(columns, name):
    values = columns[name]
    if not np.allclose(values, values[0], rtol=1e-12, atol=0):
        raise ValueError(f"{name} is not constant over the record")
    return values[0]


def figures(time, columns, emf):
    """Gain from the EMF to baseband I and Q and the mixer's input a side at the tone."""
    lo = constant(columns, "lo_frequency")
    tone = constant(columns, "tone_frequency")
    start = constant(columns, "record_start")
    stop = constant(columns, "record_stop")
    baseband = tone - lo
    if baseband <= 0:
        raise ValueError("the tone must sit above the LO")

    # Each frequency on a bin of its own, so no other one leaks into the tone's.
    bins = {rx.whole_periods(frequency, stop - start) for frequency in (lo, tone, baseband)}
    if len(bins) < 3:
        raise ValueError("the LO, the tone and the baseband share a DFT bin")

    i_bb = rx.phasor(time, columns["i_diff"], baseband, start, stop)
    q_bb = rx.phasor(time, columns["q_diff"], baseband, start, stop)
    if abs(i_bb) == 0 or abs(q_bb) == 0:
        raise ValueError("no baseband tone")
    _, resistance, capacitance = rx.mixer_input(time, columns, tone, start, stop)

    return {
        "rx_band": 20 * np.log10(abs(i_bb) / emf),
        "rx_band_q": 20 * np.log10(abs(q_bb) / emf),
        "band_lo_ghz": lo / 1e9,
        "band_mixer_zin": resistance,
        "band_mixer_cin_ff": capacitance * 1e15,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="receiver gain near a band edge from the band record")
    parser.add_argument("data")
    parser.add_argument("--emf", type=float, default=1e-3)
    parser.add_argument("--suffix", default="", help="appended to every printed name")
    args = parser.parse_args(argv)
    time, columns = wrdata.read(wrdata.run_file(args.data), NAMES, complex_values=False)
    for name, value in figures(time, columns, args.emf).items():
        print(f"{name}{args.suffix} = {value:.6g}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "band")
