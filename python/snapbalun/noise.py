import argparse
import os

import numpy as np

from snapbalun import wrdata

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0


def noise_factor(inoise, source_ohm):
    """F = 1 + inoise^2 / (4 k T0 Rs), inoise in V/sqrt(Hz) referred to the source EMF.

    The source resistor is noiseless in the run, so its 290 K noise is added here and the
    figure keeps its standard meaning at every circuit temperature.
    """
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise < 0):
        raise ValueError("input noise density is negative")
    return 1.0 + inoise ** 2 / (4 * BOLTZMANN * T_REFERENCE * source_ohm)


def pad_noise_factor(loss_ratio, temp_k):
    """Known answer: matched pad of power loss L at temp_k, ended in a noisy matched load."""
    return 1.0 + (2 * loss_ratio - 1) * temp_k / T_REFERENCE


def db(factor):
    return 10 * np.log10(factor)


def band_nf(data, band, source_ohm):
    path = wrdata.run_file(data)
    frequency, columns = wrdata.read(path, ["inoise"], complex_values=False)
    mask = wrdata.in_band(frequency, *band)
    return db(noise_factor(columns["inoise"][mask], source_ohm))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="wrdata file of inoise_spectrum")
    parser.add_argument("--name", default="nf_max_db")
    parser.add_argument("--source-ohm", type=float, default=50.0)
    parser.add_argument("--band", type=float, nargs=2, default=(2.400e9, 2.4835e9))
    parser.add_argument("--pad-loss", type=float, help="print the known answer for this pad")
    parser.add_argument("--reference", help="wrdata file of a reference chain on the same points")
    args = parser.parse_args(argv)

    nf = band_nf(args.data, args.band, args.source_ohm)
    worst = float(np.max(nf))
    print(f"{args.name} = {worst:.4f}")

    if args.reference is not None:
        reference = band_nf(args.reference, args.band, args.source_ohm)
        if reference.shape != nf.shape:
            raise ValueError("the reference run has other frequency points")
        print(f"nf_reference_max_db = {float(np.max(reference)):.4f}")
        print(f"nf_drop_min_db = {float(np.min(reference - nf)):.4f}")

    if args.pad_loss is not None:
        temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        expected = float(db(pad_noise_factor(args.pad_loss, temp_k)))
        print(f"nf_expected_db = {expected:.4f}")
        print(f"nf_error_db = {worst - expected:.4f}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "noise")
