import math
import re

import numpy as np
import pytest

import noise
from conftest import CASES

TABLE = CASES / "noise_tt.txt"


def write_rawfile(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: synthetic spectrum", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for i, name in enumerate(names):
        kind = "frequency" if name == "frequency" else "voltage-density"
        lines.append(f"\t{i}\t{name}\t{kind}")
    lines.append("Values:")
    for k in range(points):
        lines.append(f" {k}\t{columns[names[0]][k]:.15e}")
        lines += [f"\t{columns[name][k]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def test_points_match_header():
    declared = int(re.search(r"No\. Points:\s*(\d+)", TABLE.read_text()).group(1))
    frequency, density = noise.read_noise(TABLE)
    assert declared == 61
    assert len(frequency) == len(density) == declared


def test_sweep_runs_from_1k_to_1g():
    frequency, _ = noise.read_noise(TABLE)
    assert frequency[0] == pytest.approx(1e3, rel=1e-9)
    assert frequency[-1] == pytest.approx(1e9, rel=1e-9)


def test_density_is_the_simulators_row():
    # row 30 of noise_tt.txt, inoise_spectrum at 1 MHz
    frequency, density = noise.read_noise(TABLE)
    assert frequency[30] == pytest.approx(1.000000000000001e+06, rel=1e-12)
    assert density[30] == pytest.approx(3.339705957054316e-08, rel=1e-12)


def test_flat_density_integrates_to_known_rms(tmp_path):
    frequency = np.logspace(3, 9, 61)
    flat = np.full_like(frequency, 10e-9)
    write_rawfile(tmp_path / "flat.raw", {"frequency": frequency, "onoise_spectrum": flat,
                                          "inoise_spectrum": flat})
    frequency, density = noise.read_noise(tmp_path / "flat.raw")
    assert noise.rms_noise(frequency, density, 20e6) == pytest.approx(10e-9 * math.sqrt(20e6 - 1e3), rel=1e-9)
    assert noise.rms_noise(frequency, density, 40e6, start=20e6) == pytest.approx(10e-9 * math.sqrt(20e6), rel=1e-9)


def test_band_outside_sweep_fails():
    frequency, density = noise.read_noise(TABLE)
    with pytest.raises(ValueError, match="outside"):
        noise.rms_noise(frequency, density, 2e9)


def test_truncated_table_fails(tmp_path):
    lines = TABLE.read_text().splitlines()
    (tmp_path / "cut.raw").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(ValueError, match="truncated"):
        noise.read_noise(tmp_path / "cut.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        noise.read_noise(tmp_path / "noise.raw")


@pytest.mark.parametrize("before, after", [
    ("No. Points: 61", "No. Points: sixty-one"),
    ("No. Variables: 3", "No. Variables: 2"),
    ("Values:", "Values"),
    ("\t1\tonoise_spectrum", "\t5\tonoise_spectrum"),
])
def test_garbled_header_fails(tmp_path, before, after):
    text = TABLE.read_text()
    assert before in text
    (tmp_path / "garbled.raw").write_text(text.replace(before, after, 1))
    with pytest.raises(ValueError):
        noise.read_noise(tmp_path / "garbled.raw")


def test_missing_variable_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_rawfile(tmp_path / "output.raw", {"frequency": frequency,
                                            "onoise_spectrum": np.full_like(frequency, 10e-9)})
    with pytest.raises(ValueError, match="inoise_spectrum"):
        noise.read_noise(tmp_path / "output.raw")


def test_non_finite_value_fails(tmp_path):
    text = TABLE.read_text().replace("3.339705957054316e-08", "nan", 1)
    (tmp_path / "nan.raw").write_text(text)
    with pytest.raises(ValueError, match="finite"):
        noise.read_noise(tmp_path / "nan.raw")
