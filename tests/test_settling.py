import math

import numpy as np
import pytest

import settling
from waveform import TableError

TIME = np.arange(0, 1.2e-6, 0.5e-9)


def settle(start, tau, final=0.9, initial=0.7):
    after = np.clip(TIME - start, 0, None)
    return final + (initial - final) * np.exp(-after / tau)


def write_table(path, columns):
    names = ["time"] + list(columns)
    rows = [" " + " ".join(names)]
    for k, t in enumerate(TIME):
        rows.append(" " + " ".join(f"{value:.12e}" for value in [t] + [columns[n][k] for n in columns]))
    path.write_text("\n".join(rows) + "\n")


def test_known_exponential():
    # 0.2 V step to 0.9 V: inside 9 mV after tau * ln(0.2 / 0.009)
    signal = settle(100e-9, 20e-9)
    expected = 20e-9 * math.log(0.2 / 0.009)
    assert settling.settling_time(TIME, signal, 100e-9) == pytest.approx(expected, abs=1e-9)


def test_twice_the_time_constant_doubles_it():
    short = settling.settling_time(TIME, settle(100e-9, 20e-9), 100e-9)
    long = settling.settling_time(TIME, settle(100e-9, 40e-9), 100e-9)
    assert long == pytest.approx(2 * short, rel=0.02)


@pytest.mark.parametrize("order", [(20e-9, 50e-9), (50e-9, 20e-9)])
def test_worst_output_is_printed(tmp_path, capsys, order):
    write_table(tmp_path / "w.txt", {"v(out1)": settle(100e-9, order[0]), "v(out2)": settle(100e-9, order[1])})
    assert settling.main(["w.txt", "--figure", "wake_ns", "--outputs", "v(out1)", "v(out2)",
                          "--start", "100e-9", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_ns"]) == pytest.approx(50 * math.log(0.2 / 0.009), abs=1)


def test_start_from_supply_rise(tmp_path, capsys):
    supply = np.clip(TIME / 1e-6, 0, 1) * 1.8
    output = settle(0.9e-6, 10e-9, initial=0.0)
    write_table(tmp_path / "s.txt", {"v(vdd)": supply, "v(out1)": output})
    assert settling.main(["s.txt", "--figure", "start_ns", "--outputs", "v(out1)",
                          "--start-rise", "v(vdd)", "0.9", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["start_ns"]) == pytest.approx(10 * math.log(0.9 / 0.009), abs=1)


def power_down(release):
    return np.where((TIME >= 50e-9) & (TIME < release), 1.8, 0.0)


def test_start_from_power_down_release(tmp_path, capsys):
    output = settle(400e-9, 10e-9)
    write_table(tmp_path / "p.txt", {"pd": power_down(400e-9), "v(out1)": output})
    assert settling.main(["p.txt", "--figure", "wake_ns", "--outputs", "v(out1)",
                          "--start-fall", "pd", "0.5", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["wake_ns"]) == pytest.approx(10 * math.log(0.2 / 0.009), abs=1)


def test_fall_takes_the_falling_edge():
    assert settling.fall_time(TIME, power_down(400e-9), 0.5) == pytest.approx(400e-9)
    assert settling.fall_time(TIME, power_down(700e-9), 0.5) == pytest.approx(700e-9)


def test_reference_that_never_falls_fails():
    with pytest.raises(TableError):
        settling.fall_time(TIME, np.clip(TIME / 1e-6, 0, 1) * 1.8, 0.5)


def test_flat_signal_shows_nothing():
    with pytest.raises(TableError):
        settling.settling_time(TIME, np.full_like(TIME, 0.9), 100e-9)


def test_unsettled_signal_fails():
    with pytest.raises(TableError):
        settling.settling_time(TIME, settle(100e-9, 400e-9), 100e-9)


def test_missing_column_fails(tmp_path):
    write_table(tmp_path / "w.txt", {"v(out1)": settle(100e-9, 20e-9)})
    assert settling.main(["w.txt", "--figure", "wake_ns", "--outputs", "v(out1)", "v(out2)",
                          "--start", "100e-9", "--folder", str(tmp_path)]) == 1


def test_table_without_time_fails(tmp_path):
    (tmp_path / "w.txt").write_text(" frequency v(out1)\n 1 0.9\n 2 0.9\n 3 0.9\n")
    assert settling.main(["w.txt", "--figure", "wake_ns", "--outputs", "v(out1)",
                          "--start", "100e-9", "--folder", str(tmp_path)]) == 1
