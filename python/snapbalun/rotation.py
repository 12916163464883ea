import argparse

import numpy as np

from snapbalun import rx, wrdata

NAMES = ["i_diff", "q_diff"]

# Q must sit within this of 90 degrees from I, either way, for the direction to count.
DECIDED_DEG = 45.0


def rotation(time, columns, baseband, start, stop, floor, decided=DECIDED_DEG):
    """Direction of I against Q at the baseband tone and the angle it rests on.

    +1 when Q lags I (a tone above the LO), -1 when Q leads it, 0 when the record cannot tell:
    either tone below the floor, or Q within decided degrees of I's phase or of its opposite.
    """
    if baseband <= 0:
        raise ValueError("the baseband frequency must be positive")
    i_bb = rx.phasor(time, columns["i_diff"], baseband, start, stop)
    q_bb = rx.phasor(time, columns["q_diff"], baseband, start, stop)
    angle = rx.wrap_degrees(np.degrees(np.angle(q_bb) - np.angle(i_bb)))
    if min(abs(i_bb), abs(q_bb)) < floor:
        return 0, angle
    if abs(abs(angle) - 90.0) > decided:
        return 0, angle
    return (1 if angle < 0 else -1), angle


def main(argv=None):
    parser = argparse.ArgumentParser(description="rotation of I against Q from the rotation record")
    parser.add_argument("data")
    parser.add_argument("--lo", type=float, default=2.44e9)
    parser.add_argument("--tone", type=float, default=2.48e9)
    parser.add_argument("--start", type=float, default=35e-9)
    parser.add_argument("--stop", type=float, default=60e-9)
    parser.add_argument("--floor", type=float, default=100e-6, help="least baseband amplitude, V")
    args = parser.parse_args(argv)
    time, columns = wrdata.read(wrdata.run_file(args.data), NAMES, complex_values=False)
    direction, angle = rotation(time, columns, args.tone - args.lo, args.start, args.stop, args.floor)
    print(f"iq_rotation = {direction}")
    print(f"iq_angle = {angle:.6g}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "rotation")
