"""Input-referred noise of the macro from ngspice's .noise spectra."""

import numpy as np


def read_rawfile(path):
    """Every variable of an ASCII rawfile written by ngspice's write, by name.

    The point count comes from the header, so a file cut short raises
    instead of returning a shorter spectrum.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read rawfile {path}: {error}") from error

    # header
    header = {}
    names = []
    values_at = None
    in_variables = False
    for k, line in enumerate(lines):
        if line.startswith("Binary:"):
            raise ValueError(f"{path}: binary rawfile, write it with filetype=ascii")
        if line.startswith("Values:"):
            values_at = k + 1
            break
        if line.startswith("Variables:"):
            in_variables = True
        elif in_variables:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(names)):
                raise ValueError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1])
        elif ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        elif line.strip():
            raise ValueError(f"{path}: garbled header line {line!r}")
    if values_at is None:
        raise ValueError(f"{path}: no Values: line, not an ASCII rawfile")
    if "complex" in header.get("Flags", ""):
        raise ValueError(f"{path}: complex rawfile, expected the real noise spectra")
    try:
        declared_variables = int(header["No. Variables"])
        declared_points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: header lacks a readable No. Variables or No. Points") from error
    if declared_variables != len(names) or not names:
        raise ValueError(f"{path}: header declares {declared_variables} variables, lists {len(names)}")

    # values, each point an index then one value per variable
    tokens = " ".join(lines[values_at:]).split()
    width = len(names) + 1
    if len(tokens) < declared_points * width:
        raise ValueError(f"{path}: truncated, {len(tokens) // width} of "
                         f"{declared_points} declared points")
    if len(tokens) > declared_points * width:
        raise ValueError(f"{path}: more values than the {declared_points} declared points")
    try:
        table = np.array(tokens, dtype=float).reshape(declared_points, width)
    except ValueError as error:
        raise ValueError(f"{path}: a value is not a number") from error
    if not np.array_equal(table[:, 0], np.arange(declared_points)):
        raise ValueError(f"{path}: point indices out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def read_noise(path):
    """Frequency (Hz) and input-referred noise density (V/sqrt(Hz))."""
    raw = read_rawfile(path)
    for name in ("frequency", "inoise_spectrum"):
        if name not in raw:
            raise ValueError(f"{path}: no variable {name}")
    frequency = raw["frequency"]
    density = raw["inoise_spectrum"]
    if len(frequency) < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not a rising positive sweep")
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return frequency, density


def rms_noise(frequency, density, stop, start=None):
    """Rms noise (V) over start..stop: sqrt of the integral of density^2 df.

    The squared density is taken as linear in frequency between points,
    so the band edges need not fall on the sweep.
    """
    start = frequency[0] if start is None else start
    if not frequency[0] <= start < stop <= frequency[-1]:
        raise ValueError(f"band {start:g} to {stop:g} Hz lies outside the sweep "
                         f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    power = density ** 2
    inside = (frequency > start) & (frequency < stop)
    f = np.concatenate(([start], frequency[inside], [stop]))
    p = np.concatenate(([np.interp(start, frequency, power)], power[inside],
                        [np.interp(stop, frequency, power)]))
    return float(np.sqrt(np.sum((p[1:] + p[:-1]) / 2 * np.diff(f))))
