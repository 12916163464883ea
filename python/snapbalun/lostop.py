import argparse

import numpy as np

from snapbalun import wrdata

GATES = ("g0", "g90", "g180", "g270")
NAMES = [*GATES, "threshold0", "threshold90", "threshold180", "threshold270", "stop_time"]

# Every gate must be under its threshold from this long after the stop to the record's end.
WITHIN = 50e-9

# Every gate must have been above its threshold this close before the stop, so that a dead LO
# cannot pass.
RUNNING = 2e-9


def stopped(time, columns, within=WITHIN, running=RUNNING):
    """Whether every gate stays off after the 2xLO stops, and the figures behind the verdict.

    Returns (1 or 0, worst margin under the threshold at the record's end in V, time after the
    stop at which the last gate fell under its threshold for good, or None when one never did).
    """
    stop = columns["stop_time"][0]
    if not np.allclose(columns["stop_time"], stop, rtol=1e-12, atol=0):
        raise ValueError("the stop time is not constant over the record")
    if not time[0] < stop - running:
        raise ValueError(f"the record starts at {time[0]:g} s, too late before the stop at {stop:g} s")
    if not time[-1] > stop + within:
        raise ValueError(f"the record ends at {time[-1]:g} s, before {within:g} s after the stop at {stop:g} s")

    judged = time >= stop + within
    if np.count_nonzero(judged) < 2:
        raise wrdata.ReadError("fewer than two points after the judged instant")
    before = (time >= stop - running) & (time <= stop)

    verdict = 1
    end_margin = None
    settle = 0.0
    for gate, threshold in zip(GATES, NAMES[4:8]):
        margin = columns[threshold] - columns[gate]
        if not np.any(margin[before] < 0):
            raise ValueError(f"{gate} did not rise above its threshold in the {running:g} s before the stop")
        if np.any(margin[judged] <= 0):
            verdict = 0
        end_margin = margin[-1] if end_margin is None else min(end_margin, margin[-1])
        above = np.nonzero(margin <= 0)[0]
        last = above[-1]
        if last == len(time) - 1:
            settle = None
        elif settle is not None:
            settle = max(settle, time[last + 1] - stop)
    return verdict, end_margin, settle


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch gates after the 2xLO stops, from the lostop record")
    parser.add_argument("data")
    args = parser.parse_args(argv)
    time, columns = wrdata.read(wrdata.run_file(args.data), NAMES, complex_values=False)
    verdict, margin, settle = stopped(time, columns)
    print(f"lo_stopped = {verdict}")
    print(f"stopped_margin_mv = {margin * 1e3:.6g}")
    if settle is not None:
        print(f"stopped_settle_ns = {settle * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "lostop")
