import argparse
import glob
import os
import re

import numpy as np

from snapbalun import wrdata

SOURCE_OHM = 50.0
TONES_HZ = (2.44e9, 2.45e9)
SAMPLES_PER_NS = 400


def intercept(pin, fund, im3, low_span_db=10.0):
    """IIP3 and the two lines' offsets, from the lowest low_span_db of input power.

    Lines of slope 1 and 3 are fitted there. The fit is refused when the points stray from
    those slopes, since compression or a numerical floor would move the intercept.
    """
    pin, fund, im3 = (np.asarray(values, dtype=float) for values in (pin, fund, im3))
    low = pin <= pin.min() + low_span_db
    if np.count_nonzero(low) < 2:
        raise ValueError(f"fewer than two two-tone points within {low_span_db} dB of the lowest")
    fund_slope = np.polyfit(pin[low], fund[low], 1)[0]
    im3_slope = np.polyfit(pin[low], im3[low], 1)[0]
    if abs(fund_slope - 1) > 0.05 or abs(im3_slope - 3) > 0.15:
        raise ValueError(f"low-power slopes {fund_slope:.3f} and {im3_slope:.3f}, "
                         "not 1 and 3, so IIP3 can't be extrapolated")
    fund_offset = float(np.mean(fund[low] - pin[low]))
    im3_offset = float(np.mean(im3[low] - 3 * pin[low]))
    return (fund_offset - im3_offset) / 2, fund_offset, im3_offset


def available_dbm(emf_amplitude, source_ohm=SOURCE_OHM):
    """Power that an EMF of this peak amplitude behind source_ohm gives a matched load."""
    return 10 * np.log10(emf_amplitude**2 / (8 * source_ohm) / 1e-3)


def tone_amplitude(time, signal, frequency, start, length):
    """Peak amplitude of one tone over a record that holds a whole number of its periods."""
    periods = frequency * length
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
        raise ValueError(f"{length:g} s holds {periods:.4f} periods of {frequency:g} Hz, not a whole number")
    if time[0] > start or time[-1] < start + length * (1 - 1e-9):
        raise ValueError(f"the record from {time[0]:g} to {time[-1]:g} s misses {start:g} to {start + length:g} s")
    count = int(np.ceil(length * 1e9 * SAMPLES_PER_NS))
    grid = start + length * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    return float(2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid))))


def products(time, signal, start, length, tones=TONES_HZ):
    """Mean amplitude of the two tones and the larger of the two third-order products."""
    low, high = tones
    fund = np.mean([tone_amplitude(time, signal, f, start, length) for f in (low, high)])
    im3 = max(tone_amplitude(time, signal, f, start, length) for f in (2 * low - high, 2 * high - low))
    return float(fund), float(im3)


def level_files(folder, stem):
    paths = glob.glob(os.path.join(folder, f"{stem}_*.dat"))
    indices = sorted(int(re.fullmatch(rf"{stem}_(\d+)\.dat", os.path.basename(path)).group(1)) for path in paths)
    if len(indices) < 3:
        raise ValueError(f"{len(indices)} two-tone records in {folder}, at least 3 needed")
    if indices != list(range(len(indices))):
        raise ValueError(f"two-tone records {indices} are not numbered 0 to {len(indices) - 1}")
    return [os.path.join(folder, f"{stem}_{index}.dat") for index in indices]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("stem", help="records are STEM_0.dat, STEM_1.dat ... with columns output and emf_amplitude")
    parser.add_argument("--record-start", type=float, required=True, help="s")
    parser.add_argument("--record-length", type=float, required=True, help="s")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    pin, fund_db, im3_db = [], [], []
    for index, path in enumerate(level_files(folder, args.stem)):
        time, columns = wrdata.read(path, ["output", "emf_amplitude"], complex_values=False)
        emf = float(columns["emf_amplitude"][0])
        if emf <= 0 or not np.allclose(columns["emf_amplitude"], emf):
            raise ValueError(f"{path}: the EMF amplitude column is not one positive value")
        fund, im3 = products(time, columns["output"], args.record_start, args.record_length)
        pin.append(available_dbm(emf))
        fund_db.append(20 * np.log10(fund))
        im3_db.append(20 * np.log10(im3))
        print(f"tone_dbm_{index} = {pin[-1]:.2f}")
        print(f"fund_dbv_{index} = {fund_db[-1]:.2f}")
        print(f"im3_dbv_{index} = {im3_db[-1]:.2f}")
    iip3, fund_offset, im3_offset = intercept(pin, fund_db, im3_db)
    print(f"gain_db = {fund_offset - 10 * np.log10(8 * SOURCE_OHM * 1e-3):.3f}")
    print(f"iip3_dbm = {iip3:.2f}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "twotone")
