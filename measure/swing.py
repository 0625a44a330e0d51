"""Output swing of the integrator and buffer"""

import os
import sys

import numpy as np

DATA_FILES = ("swing.txt", "swing_low_gain.txt")
PREFIXES = ("", "low_gain_")
LINEAR_TOLERANCE = 0.002
MINIMUM_POINTS = 20
BLOCK = 64


class SwingDataError(ValueError):
    pass


def load_ramp(path):
    """Read time, OUT, INT and VREF from the bench's wrdata file."""
    if not os.path.isfile(path):
        raise SwingDataError(f"no ramp data at {path}")
    if os.path.getsize(path) == 0:
        raise SwingDataError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SwingDataError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 6:
        raise SwingDataError(f"{path} has {data.shape[1]} columns, expected 6")
    if data.shape[0] < MINIMUM_POINTS:
        raise SwingDataError(f"{path} has {data.shape[0]} rows, expected at least {MINIMUM_POINTS}")
    if not np.all(np.isfinite(data)):
        raise SwingDataError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise SwingDataError(f"{path} has time values that do not increase")
    return time, data[:, 1], data[:, 3], data[:, 5]


def widest_linear_window(time, out, tolerance=LINEAR_TOLERANCE):
    """Return (low, high) of the widest OUT window that a straight line fits within tolerance of its span."""
    count = len(time)

    # Scale time to keep the running sums well conditioned
    x = (time - time[0]) / (time[-1] - time[0])
    sum_x = np.concatenate(([0.0], np.cumsum(x)))
    sum_xx = np.concatenate(([0.0], np.cumsum(x * x)))
    sum_y = np.concatenate(([0.0], np.cumsum(out)))
    sum_xy = np.concatenate(([0.0], np.cumsum(x * out)))

    best_span = 0.0
    best = (float(out[0]), float(out[0]))
    for start in range(count - 1):
        tail = out[start:]
        running_max = np.maximum.accumulate(tail)
        running_min = np.minimum.accumulate(tail)
        spans = running_max - running_min
        if spans[-1] <= best_span:
            continue

        # Fit a line to every window that begins at start
        ends = np.arange(start + 1, count)
        n = ends - start + 1.0
        sx = sum_x[ends + 1] - sum_x[start]
        sxx = sum_xx[ends + 1] - sum_xx[start]
        sy = sum_y[ends + 1] - sum_y[start]
        sxy = sum_xy[ends + 1] - sum_xy[start]
        denominator = n * sxx - sx * sx
        slope = (n * sxy - sx * sy) / denominator
        offset = (sy - slope * sx) / n

        # Check the widest candidates first, a block at a time, and stop at the first fit
        index = len(ends) - 1
        while index >= 0 and spans[index + 1] > best_span:
            block = np.arange(index, max(index - BLOCK, -1), -1)
            length = ends[block[0]] - start + 1
            fit = offset[block, None] + slope[block, None] * x[None, start:start + length]
            error = np.abs(out[None, start:start + length] - fit)
            error[np.arange(length)[None, :] > (ends[block] - start)[:, None]] = 0.0
            passed = np.nonzero(error.max(axis=1) <= tolerance * spans[block + 1])[0]
            if len(passed):
                chosen = block[passed[0]]
                if spans[chosen + 1] > best_span:
                    best_span = spans[chosen + 1]
                    best = (float(running_min[chosen + 1]), float(running_max[chosen + 1]))
                break
            index = block[-1] - 1
    return best


def out_at_reference(out, integrator_out, reference):
    """Interpolate OUT where INT crosses VREF."""
    difference = integrator_out - reference
    crossings = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) <= 0)[0]
    if len(crossings) == 0:
        raise SwingDataError("INT never crosses VREF in the ramp data")
    index = crossings[0]
    step = difference[index] - difference[index + 1]
    fraction = 0.0 if step == 0 else difference[index] / step
    return float(out[index] + fraction * (out[index + 1] - out[index]))


def measure(path):
    """Return swing_v and swing_below_vref_v for one ramp file."""
    time, out, integrator_out, reference = load_ramp(path)
    low, high = widest_linear_window(time, out)
    level = out_at_reference(out, integrator_out, reference)
    below = min(max(level, low), high) - low
    return high - low, below, level


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        paths = arguments
    else:
        folder = os.environ.get("SIGNOFF_DIR", ".")
        paths = [os.path.join(folder, name) for name in DATA_FILES]
    if len(paths) > len(PREFIXES):
        print(f"swing: error: {len(paths)} ramp files given, at most {len(PREFIXES)}", file=sys.stderr)
        return 1

    # Measure the high-gain ramp, then the low-gain one
    for path, prefix in zip(paths, PREFIXES):
        print(f"swing: reading {path}", flush=True)
        try:
            swing, below, level = measure(path)
        except SwingDataError as error:
            print(f"swing: error: {error}", file=sys.stderr)
            return 1
        print(f"swing: OUT at INT = VREF is {level:.4f} V", flush=True)
        print(f"{prefix}swing_v = {swing:.4f}")
        print(f"{prefix}swing_below_vref_v = {below:.4f}")
        print(f"{prefix}swing_above_vref_v = {swing - below:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
