"""Return ratio of each loop pattern by double injection, and its phase margin.

Each file holds, for one injection pattern, the frequency, the pattern's projection of
the drain side voltage (vx) and of the load side voltage (vy) with the voltage injected,
and of the current into the load (il) with a unit current injected at the drain side.
"""

import argparse
import math
import os
import sys

import numpy as np

from waveform import TableError, complex_columns, read_table


def return_ratio(voltage_ratio, current_ratio):
    """Tian's combination of the voltage and the current loop ratios."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_from_injection(vx, vy, il):
    voltage_ratio = -vx / vy
    current_ratio = -(il - 1) / il
    return return_ratio(voltage_ratio, current_ratio)


def crossover(freq, loop):
    """First unity-gain crossing of |loop| going down, and the phase margin there."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise TableError("loop gain is below one at the lowest frequency")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not falling.size:
        raise TableError("loop gain never falls through one")
    k = falling[0]
    phase = np.angle(loop)
    phase[0] = math.remainder(phase[0], 2 * math.pi)
    phase = np.unwrap(phase)
    log_f = np.log10(freq[k:k + 2])
    log_m = np.log10(magnitude[k:k + 2])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    f_cross = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    phase_cross = phase[k] + share * (phase[k + 1] - phase[k])
    margin = math.remainder(180 + math.degrees(phase_cross), 360)
    return f_cross, margin


def gain_margin(freq, loop):
    """Gain margin in dB at the first crossing of -180 degrees, and its frequency.

    A loop whose phase never reaches -180 degrees within the sweep has no such crossing,
    and its margin is reported as infinite.
    """
    phase = np.angle(loop)
    phase[0] = math.remainder(phase[0], 2 * math.pi)
    phase = np.degrees(np.unwrap(phase))
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if not below.size:
        return math.inf, math.nan
    k = below[0]
    share = (-180 - phase[k]) / (phase[k + 1] - phase[k])
    log_f = np.log10(freq[k:k + 2])
    log_m = np.log10(np.abs(loop[k:k + 2]))
    f_180 = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    magnitude_db = 20 * (log_m[0] + share * (log_m[1] - log_m[0]))
    return -magnitude_db, f_180


def analyse(path):
    names, data = read_table(path)
    if names[0] != "frequency":
        raise TableError(f"{path}: first column is not frequency")
    columns = list(dict.fromkeys(names[1:]))
    if len(columns) != 3 or not all(c.endswith(s) for c, s in zip(columns, ("vx", "vy", "il"))):
        raise TableError(f"{path}: expected the columns vx, vy and il")
    vx, vy, il = complex_columns(names, data, columns)
    loop = loop_from_injection(vx, vy, il)
    return crossover(data[:, 0], loop), 20 * math.log10(abs(loop[0])), gain_margin(data[:, 0], loop)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("patterns", nargs="+", help="pattern names; each reads loop_NAME.txt")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    margins = []
    gains = []
    try:
        for pattern in args.patterns:
            (f_cross, margin), dc_db, (gain_db, f_180) = analyse(os.path.join(args.folder, f"loop_{pattern}.txt"))
            print(f"dc_{pattern}_db = {dc_db:.2f}")
            print(f"fc_{pattern}_mhz = {f_cross / 1e6:.3f}")
            print(f"pm_{pattern}_deg = {margin:.2f}")
            if math.isfinite(gain_db):
                print(f"f180_{pattern}_mhz = {f_180 / 1e6:.3f}")
                print(f"gm_{pattern}_db = {gain_db:.2f}")
            margins.append(margin)
            gains.append(gain_db)
    except TableError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {min(margins):.2f}")
    if math.isfinite(min(gains)):
        print(f"gm_db = {min(gains):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
