import argparse
import sys

import numpy as np

from snapbalun import wrdata

NAMES = ["i_diff", "q_diff", "rfin", "rf_v", "rf_i", "supply"]


def window(time, values, start, stop):
    """Samples from start to stop, with both ends interpolated onto the record's edges."""
    if start < time[0] * (1 + 1e-12) - 1e-18 or stop > time[-1] * (1 + 1e-12):
        raise wrdata.ReadError(f"record {time[0]:g} to {time[-1]:g} s does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 16:
        raise wrdata.ReadError(f"fewer than 16 points from {start:g} to {stop:g} s")
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return t, v


def whole_periods(frequency, length):
    """A frequency's period count over the record, which must be a whole number."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise ValueError(f"{frequency:g} Hz does not fit a whole number of periods in {length:g} s")
    return round(cycles)


def phasor(time, values, frequency, start, stop):
    """Complex amplitude at one frequency over a record of whole periods."""
    whole_periods(frequency, stop - start)
    t, v = window(time, values, start, stop)
    kernel = v * np.exp(-2j * np.pi * frequency * t)
    return 2 * np.trapezoid(kernel, t) / (stop - start)


def mean(time, values, start, stop):
    t, v = window(time, values, start, stop)
    return np.trapezoid(v, t) / (stop - start)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def mixer_input(time, columns, tone, start, stop):
    """RF voltage at the mixer's input and its parallel resistance and capacitance a side at the tone.

    Per side: V(outp) - V(outn) against the difference of the two Cm currents."""
    rf_v = phasor(time, columns["rf_v"], tone, start, stop)
    if abs(rf_v) == 0:
        raise ValueError("no RF tone at the mixer input")
    admittance = phasor(time, columns["rf_i"], tone, start, stop) / rf_v
    if admittance.real <= 0:
        raise ValueError(f"the mixer input has no positive conductance ({1 / admittance:.4g} ohm)")
    return rf_v, 1 / admittance.real, admittance.imag / (2 * np.pi * tone)


def figures(time, columns, lo, tone, emf, start, stop):
    baseband = tone - lo
    if baseband <= 0:
        raise ValueError("the tone must sit above the LO")
    i_bb = phasor(time, columns["i_diff"], baseband, start, stop)
    q_bb = phasor(time, columns["q_diff"], baseband, start, stop)
    if abs(i_bb) == 0 or abs(q_bb) == 0:
        raise ValueError("no baseband tone")

    # A tone above the LO leaves Q 90 degrees behind I; an exchanged 90/270 pair puts it ahead.
    phase = wrap_degrees(np.degrees(np.angle(q_bb) - np.angle(i_bb)) + 90.0)

    leak = phasor(time, columns["rfin"], lo, start, stop)
    leak_dbm = 10 * np.log10(abs(leak) ** 2 / (2 * 50.0) / 1e-3) if abs(leak) > 0 else -300.0

    rf_v, resistance, capacitance = mixer_input(time, columns, tone, start, stop)

    return {
        "rx_gain": 20 * np.log10(abs(i_bb) / emf),
        "mixer_gain": 20 * np.log10(abs(i_bb) / abs(rf_v)),
        "frontend_gain": 20 * np.log10(abs(rf_v) / emf),
        "iq_gain": abs(20 * np.log10(abs(i_bb) / abs(q_bb))),
        "iq_phase": abs(phase),
        "lo_leak": leak_dbm,
        "mixer_zin": resistance,
        "mixer_cin_ff": capacitance * 1e15,
        "rx_power": mean(time, columns["supply"], start, stop) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="receiver figures from the rx record")
    parser.add_argument("data")
    parser.add_argument("--lo", type=float, default=2.44e9)
    parser.add_argument("--tone", type=float, default=2.445e9)
    parser.add_argument("--emf", type=float, default=1e-3)
    parser.add_argument("--start", type=float, default=100e-9)
    parser.add_argument("--stop", type=float, default=300e-9)
    args = parser.parse_args(argv)
    time, columns = wrdata.read(wrdata.run_file(args.data), NAMES, complex_values=False)
    results = figures(time, columns, args.lo, args.tone, args.emf, args.start, args.stop)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "rx")
