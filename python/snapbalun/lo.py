import argparse

import numpy as np

from snapbalun import wrdata

PHASES = ("g0", "g90", "g180", "g270")


def crossings(time, signal, level):
    """Rising and falling times where signal crosses level, by linear interpolation."""
    above = signal > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[change]) / (signal[change + 1] - signal[change])
    times = time[change] + fraction * (time[change + 1] - time[change])
    rising = above[change + 1]
    return times[rising], times[~rising]


def pulses(time, signal, level):
    """Start and end of every whole pulse above level."""
    rising, falling = crossings(time, signal, level)
    if len(rising) == 0 or len(falling) == 0:
        return np.empty((0, 2))
    falling = falling[falling > rising[0]]
    count = min(len(rising), len(falling))
    pairs = np.column_stack([rising[:count], falling[:count]])
    if count > 1 and np.any(pairs[1:, 0] < pairs[:-1, 1]):
        raise ValueError("pulse edges out of order")
    return pairs


def window(time, columns, periods, period):
    """The last periods of the record."""
    start = time[-1] - periods * period
    if start < time[0]:
        raise ValueError(f"the record is shorter than {periods} LO periods")
    keep = time >= start
    return time[keep], {name: values[keep] for name, values in columns.items()}


def divides(all_pulses, periods, period):
    """True when every gate pulses once a period, in the order g0, g90, g180, g270."""
    for pairs in all_pulses:
        if len(pairs) < periods - 1 or len(pairs) > periods:
            return False
        if len(pairs) > 1:
            spacing = np.diff(pairs[:, 0])
            if np.any(np.abs(spacing - period) > 0.02 * period):
                return False
    starts = np.concatenate([pairs[:, 0] for pairs in all_pulses])
    owners = np.concatenate([np.full(len(pairs), index) for index, pairs in enumerate(all_pulses)])
    sequence = owners[np.argsort(starts)]
    steps = np.diff(sequence) % len(all_pulses)
    return bool(np.all(steps == 1))


def quadrature_error(all_pulses, period):
    """Worst deviation in degrees of each pulse's centre from g0's plus k T/4."""
    centres = [pairs.mean(axis=1) for pairs in all_pulses]
    worst = None
    for reference in centres[0]:
        for index in range(1, len(centres)):
            target = reference + index * period / 4
            if not centres[index][0] - period / 2 < target < centres[index][-1] + period / 2:
                continue
            nearest = centres[index][np.argmin(np.abs(centres[index] - target))]
            error = (nearest - target) / period * 360.0
            if abs(error) > 90.0:
                raise ValueError(f"{PHASES[index]} has no pulse near its place after lo0")
            worst = abs(error) if worst is None else max(worst, abs(error))
    if worst is None:
        raise ValueError("no lo0 pulse has all three others after it")
    return worst


def settled_top(time, signal, periods, period):
    """Median of the per-period maxima over the last periods of the record."""
    start = time[-1] - periods * period
    maxima = []
    for index in range(periods):
        inside = (time >= start + index * period) & (time <= start + (index + 1) * period)
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"period {index} of the judged record holds fewer than two points")
        maxima.append(signal[inside].max())
    return float(np.median(maxima))


def weighted_duty(time, signal, threshold, top):
    """Drive above threshold over the record, against the drive at the gate's settled top held throughout.

    A gate whose top stays at or under the threshold never conducts, so its duty is 0."""
    if not top > threshold:
        return 0.0
    drive = np.clip(signal - threshold, 0, None)
    area = np.sum((drive[1:] + drive[:-1]) / 2 * np.diff(time))
    return area / ((top - threshold) * (time[-1] - time[0]))


def overlaps(time, columns, threshold):
    """Number of separate intervals in which two adjacent gates are both above threshold."""
    count = 0
    for index, name in enumerate(PHASES):
        after = PHASES[(index + 1) % len(PHASES)]
        both = (columns[name] > threshold) & (columns[after] > threshold)
        count += int(np.count_nonzero(both[1:] & ~both[:-1]) + both[0])
    return count


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("data", help="wrdata file of the switch gates g0 g90 g180 g270, threshold and period")
    parser.add_argument("--periods", type=int, default=20, help="LO periods judged at the record's end")
    args = parser.parse_args(argv)

    names = list(PHASES) + ["threshold", "period"]
    time, columns = wrdata.read(wrdata.run_file(args.data), names, complex_values=False)
    period = float(np.median(columns["period"]))
    threshold = float(np.median(columns["threshold"]))
    if not period > 0 or np.ptp(columns["period"]) > 1e-6 * period:
        raise ValueError("the period column must be one positive value")
    tops = {name: settled_top(time, columns[name], args.periods, period) for name in PHASES}
    time, columns = window(time, columns, args.periods, period)

    duty = min(weighted_duty(time, columns[name], threshold, tops[name]) for name in PHASES)
    print(f"lo_duty = {duty:.4f}")
    print(f"lo_gate_top_v = {min(tops.values()):.4f}")

    all_pulses = [pulses(time, columns[name], threshold) for name in PHASES]
    if not divides(all_pulses, args.periods, period):
        print("lo_divides = 0")
        return 0
    print("lo_divides = 1")
    print(f"lo_quadrature_deg = {quadrature_error(all_pulses, period):.4f}")
    print(f"lo_overlap = {overlaps(time, columns, threshold)}")
    widths = np.concatenate([np.diff(pairs, axis=1)[:, 0] for pairs in all_pulses]) / period * 100
    print(f"lo_width_min_pct = {widths.min():.2f}")
    print(f"lo_width_max_pct = {widths.max():.2f}")
    return 0


if __name__ == "__main__":
    wrdata.exit_with(main, "lo")
