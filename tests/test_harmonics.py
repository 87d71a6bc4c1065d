import math

import numpy as np
import pytest

import harmonics
from waveform import TableError

F = 1e6
TIME = np.arange(0, 2 / F + 1e-12, 2.5e-9)


def write_table(path, columns, time=TIME):
    names = ["time"] + list(columns)
    rows = [" " + " ".join(names)]
    for k, t in enumerate(time):
        rows.append(" " + " ".join(f"{value:.12e}" for value in [t] + [columns[n][k] for n in columns]))
    path.write_text("\n".join(rows) + "\n")


def cable(worst_pair, worst_db):
    common = 0.95 + 0.1 * np.sin(2 * math.pi * F * TIME)
    columns = {f"v(in{k})": common for k in range(1, 5)}
    leak = 0.1 * 10 ** (-worst_db / 20)
    outputs = {k: 0.9 + np.zeros_like(TIME) for k in range(1, 5)}
    i, j = worst_pair
    outputs[i] = outputs[i] + leak * np.sin(2 * math.pi * F * TIME + 0.3)
    outputs[4 if 4 not in worst_pair else 3] += 0.2 * leak * np.cos(2 * math.pi * F * TIME)
    columns.update({f"v(out{k})": outputs[k] for k in range(1, 5)})
    return columns


@pytest.mark.parametrize("pair", [(1, 2), (2, 1)])
def test_known_rejection(tmp_path, capsys, pair):
    write_table(tmp_path / "cmrr.txt", cable(pair, 50.0))
    assert harmonics.main(["rejection", "cmrr.txt", "--fundamental", "1e6", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rejection_db"]) == pytest.approx(50.0, abs=0.05)
    assert float(printed["rejection12_db"]) == pytest.approx(50.0, abs=0.05)


@pytest.mark.parametrize("first, second", [((1, 3), (2, 4)), ((2, 4), (1, 3))])
def test_worst_of_mixed_signs(tmp_path, capsys, first, second):
    columns = cable(first, 40.0)
    i, j = second
    # a difference larger than the common mode gives a negative rejection
    columns[f"v(out{i})"] = columns[f"v(out{i})"] + 0.2 * np.sin(2 * math.pi * F * TIME)
    write_table(tmp_path / "cmrr.txt", columns)
    assert harmonics.main(["rejection", "cmrr.txt", "--fundamental", "1e6", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed[f"rejection{i}{j}_db"]) == pytest.approx(-6.02, abs=0.05)
    assert float(printed["rejection_db"]) == pytest.approx(-6.02, abs=0.05)


def test_double_leak_costs_six_db(tmp_path, capsys):
    write_table(tmp_path / "cmrr.txt", cable((1, 2), 50.0 - 20 * math.log10(2)))
    assert harmonics.main(["rejection", "cmrr.txt", "--fundamental", "1e6", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rejection_db"]) == pytest.approx(43.98, abs=0.05)


def test_known_third_harmonic(tmp_path, capsys):
    time = np.arange(0, 2e-7 + 1e-15, 0.25e-9)
    wave = 0.4 * np.sin(2 * math.pi * 1e7 * time)
    third = 0.004 * np.sin(3 * 2 * math.pi * 1e7 * time + 1.0)
    columns = {"v(out1)": 0.9 + (wave + third) / 2, "v(out2)": 0.9 - (wave + third) / 2,
               "v(out3)": 0.9 + 0 * time, "v(out4)": 0.9 + 0 * time}
    write_table(tmp_path / "hd3.txt", columns, time)
    assert harmonics.main(["hd3", "hd3.txt", "--fundamental", "1e7", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hd3_dbc"]) == pytest.approx(-40.0, abs=0.05)
    assert float(printed["fundamental_vpp"]) == pytest.approx(0.8, abs=0.001)


def test_partial_period_fails():
    time = np.arange(0, 1.5e-6, 2.5e-9)
    with pytest.raises(TableError):
        harmonics.whole_periods(time, 1e6)


def test_uneven_samples_fail():
    time = np.sort(np.concatenate([np.linspace(0, 2e-6, 801), [1.0001e-6]]))
    with pytest.raises(TableError):
        harmonics.whole_periods(time, 1e6)


def test_missing_column_fails(tmp_path):
    columns = cable((1, 2), 50.0)
    del columns["v(out3)"]
    write_table(tmp_path / "cmrr.txt", columns)
    assert harmonics.main(["rejection", "cmrr.txt", "--fundamental", "1e6", "--folder", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert harmonics.main(["hd3", "hd3.txt", "--fundamental", "1e7", "--folder", str(tmp_path)]) == 1
