"""Settling times from a transient table: last time a signal leaves 1% of its final value."""

import argparse
import os
import sys

import numpy as np

from waveform import TableError, read_transient, real_columns


def start_time(time, signal, fraction):
    """First time the signal reaches a fraction of its final value."""
    reached = np.nonzero(signal >= fraction * signal[-1])[0]
    if not reached.size:
        raise TableError("the reference never reaches its level")
    return time[reached[0]]


def fall_time(time, signal, fraction):
    """First time after the signal's last fall through a fraction of its peak."""
    above = signal >= fraction * signal.max()
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if not falls.size:
        raise TableError("the reference never falls through its level")
    return time[falls[-1] + 1]


def settling_time(time, signal, start, band=0.01):
    """Time from start until the signal stays within band of its final value."""
    final = signal[-1]
    tail = time >= time[0] + 0.9 * (time[-1] - time[0])
    if np.ptp(signal[tail]) > band * abs(final) / 4:
        raise TableError("the signal still moves in the last tenth of the record")
    outside = np.abs(signal - final) > band * abs(final)
    after = time >= start
    if not outside.any():
        raise TableError("the signal never leaves its band, so the bench shows nothing")
    leaving = np.nonzero(outside & after)[0]
    if not leaving.size:
        return 0.0
    last = leaving[-1]
    if last + 1 >= len(time) or time[last] > time[0] + 0.9 * (time[-1] - time[0]):
        raise TableError("the signal has not settled before the last tenth of the record")
    return time[last + 1] - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table")
    parser.add_argument("--figure", required=True, help="name printed for the worst of the outputs")
    parser.add_argument("--outputs", nargs="+", required=True)
    parser.add_argument("--watch", nargs="*", default=[], help="other signals printed beside the figure")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--start", type=float, help="start time in seconds")
    start.add_argument("--start-rise", nargs=2, metavar=("SIGNAL", "FRACTION"))
    start.add_argument("--start-fall", nargs=2, metavar=("SIGNAL", "FRACTION"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        names, data, time = read_transient(os.path.join(args.folder, args.table))
        if args.start is not None:
            begin = args.start
        elif args.start_rise:
            (reference,) = real_columns(names, data, [args.start_rise[0]])
            begin = start_time(time, reference, float(args.start_rise[1]))
        else:
            (reference,) = real_columns(names, data, [args.start_fall[0]])
            begin = fall_time(time, reference, float(args.start_fall[1]))
        for name in args.watch:
            (signal,) = real_columns(names, data, [name])
            label = name.replace("v(", "").replace(")", "").split(".")[-1]
            print(f"{label}_settle_ns = {settling_time(time, signal, begin) * 1e9:.2f}")
        worst = 0.0
        for name in args.outputs:
            (signal,) = real_columns(names, data, [name])
            worst = max(worst, settling_time(time, signal, begin))
        print(f"{args.figure} = {worst * 1e9:.2f}")
    except TableError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
