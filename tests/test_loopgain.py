import math

import numpy as np
import pytest

import loopgain
from conftest import CASES
from waveform import TableError

FREQ = np.logspace(3, 10, 561)


def injected(loop, s):
    """Voltage and current runs of a driver and load whose true return ratio is loop."""
    load = 1 / 1e3 + s * 2e-12
    source = 1e-5 + s * 0.3e-12
    gm = loop * (source + load)
    voltage_ratio = (gm + load) / source
    vy = 1 / (1 + voltage_ratio)
    vx = -voltage_ratio * vy
    il = load / (load + gm + source)
    return vx, vy, il


def two_pole(gain, first, second, s):
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def exact_margin(gain, first, second):
    """Crossover and margin of the two-pole loop, by bisection on the formula."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    phase = -math.degrees(math.atan(low / first) + math.atan(low / second))
    return low, 180 + phase


def write_table(path, vx, vy, il, freq=FREQ):
    rows = [" frequency ac1.vx ac1.vx ac1.vy ac1.vy il il"]
    for f, a, b, c in zip(freq, vx, vy, il):
        rows.append(f" {f:.9e} {a.real:.12e} {a.imag:.12e} {b.real:.12e} {b.imag:.12e} {c.real:.12e} {c.imag:.12e}")
    path.write_text("\n".join(rows) + "\n")


def test_known_two_pole_loop(tmp_path):
    s = 2j * math.pi * FREQ
    write_table(tmp_path / "loop_d1.txt", *injected(two_pole(1000, 40e3, 60e6, s), s))
    (f_cross, margin), dc_db, _ = loopgain.analyse(tmp_path / "loop_d1.txt")
    f_exact, margin_exact = exact_margin(1000, 40e3, 60e6)
    assert f_cross == pytest.approx(f_exact, rel=0.01)
    assert margin == pytest.approx(margin_exact, abs=0.3)
    assert dc_db == pytest.approx(60, abs=0.01)


def test_factor_of_two_moves_the_crossover(tmp_path):
    s = 2j * math.pi * FREQ
    write_table(tmp_path / "loop_d1.txt", *injected(two_pole(2000, 40e3, 60e6, s), s))
    (f_cross, margin), _, _ = loopgain.analyse(tmp_path / "loop_d1.txt")
    f_exact, _ = exact_margin(1000, 40e3, 60e6)
    assert f_cross > 1.3 * f_exact


def test_positive_feedback_has_no_margin(tmp_path):
    s = 2j * math.pi * FREQ
    write_table(tmp_path / "loop_cm.txt", *injected(-two_pole(1000, 40e3, 60e6, s), s))
    (_, margin), _, _ = loopgain.analyse(tmp_path / "loop_cm.txt")
    assert margin < 0


@pytest.mark.parametrize("order", [("cm", "d1"), ("d1", "cm")])
def test_worst_pattern_is_printed(tmp_path, capsys, order):
    s = 2j * math.pi * FREQ
    write_table(tmp_path / "loop_cm.txt", *injected(two_pole(1000, 40e3, 30e6, s), s))
    write_table(tmp_path / "loop_d1.txt", *injected(two_pole(1000, 40e3, 200e6, s), s))
    assert loopgain.main(list(order) + ["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    _, worst = exact_margin(1000, 40e3, 30e6)
    assert float(printed["pm_deg"]) == pytest.approx(worst, abs=0.3)
    assert float(printed["pm_cm_deg"]) < float(printed["pm_d1_deg"])


def test_missing_file_fails(tmp_path):
    assert loopgain.main(["cm", "--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["garbled_table.txt", "truncated_table.txt"])
def test_garbled_input_fails(case):
    with pytest.raises(TableError):
        loopgain.analyse(CASES / case)


def test_loop_below_one_fails(tmp_path):
    s = 2j * math.pi * FREQ
    write_table(tmp_path / "loop_d1.txt", *injected(two_pole(0.5, 40e3, 60e6, s), s))
    with pytest.raises(TableError):
        loopgain.analyse(tmp_path / "loop_d1.txt")


def three_pole(gain, poles, s):
    loop = gain
    for pole in poles:
        loop = loop / (1 + s / (2 * math.pi * pole))
    return loop


def exact_gain_margin(gain, poles):
    """Frequency of -180 degrees and the gain margin there, by bisection on the formula."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        phase = sum(math.degrees(math.atan(middle / pole)) for pole in poles)
        low, high = (middle, high) if phase < 180 else (low, middle)
    magnitude = gain
    for pole in poles:
        magnitude /= math.hypot(1, low / pole)
    return low, -20 * math.log10(magnitude)


def test_known_gain_margin(tmp_path):
    s = 2j * math.pi * FREQ
    poles = (1e5, 30e6, 80e6)
    write_table(tmp_path / "loop_cm.txt", *injected(three_pole(1000, poles, s), s))
    _, _, (gain_db, f_180) = loopgain.analyse(tmp_path / "loop_cm.txt")
    f_exact, gain_exact = exact_gain_margin(1000, poles)
    assert f_180 == pytest.approx(f_exact, rel=0.01)
    assert gain_db == pytest.approx(gain_exact, abs=0.2)


def test_double_gain_loses_six_db(tmp_path):
    s = 2j * math.pi * FREQ
    poles = (1e5, 30e6, 80e6)
    write_table(tmp_path / "loop_cm.txt", *injected(three_pole(1000, poles, s), s))
    write_table(tmp_path / "loop_d1.txt", *injected(three_pole(2000, poles, s), s))
    _, _, (single, _) = loopgain.analyse(tmp_path / "loop_cm.txt")
    _, _, (double, _) = loopgain.analyse(tmp_path / "loop_d1.txt")
    assert single - double == pytest.approx(20 * math.log10(2), abs=0.1)


def test_two_pole_loop_has_no_gain_margin(tmp_path, capsys):
    s = 2j * math.pi * FREQ
    write_table(tmp_path / "loop_d1.txt", *injected(two_pole(1000, 40e3, 60e6, s), s))
    assert loopgain.main(["d1", "--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "gm_d1_db" not in printed
    assert "gm_db" not in printed


@pytest.mark.parametrize("order", [("cm", "d1"), ("d1", "cm")])
def test_worst_gain_margin_with_mixed_signs(tmp_path, capsys, order):
    # the common-mode loop is unstable (negative margin), the differential one stable
    s = 2j * math.pi * FREQ
    poles = (1e5, 30e6, 80e6)
    write_table(tmp_path / "loop_cm.txt", *injected(three_pole(1e5, poles, s), s))
    write_table(tmp_path / "loop_d1.txt", *injected(three_pole(1000, poles, s), s))
    assert loopgain.main(list(order) + ["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    _, unstable = exact_gain_margin(1e5, poles)
    _, stable = exact_gain_margin(1000, poles)
    assert unstable < 0 < stable
    assert float(printed["gm_db"]) == pytest.approx(unstable, abs=0.2)
    assert float(printed["gm_d1_db"]) == pytest.approx(stable, abs=0.2)


@pytest.mark.parametrize("order", [("cm", "d1"), ("d1", "cm")])
def test_worst_phase_margin_with_mixed_signs(tmp_path, capsys, order):
    s = 2j * math.pi * FREQ
    poles = (1e5, 30e6, 80e6)
    write_table(tmp_path / "loop_cm.txt", *injected(three_pole(1e5, poles, s), s))
    write_table(tmp_path / "loop_d1.txt", *injected(two_pole(1000, 40e3, 200e6, s), s))
    assert loopgain.main(list(order) + ["--folder", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_cm_deg"]) < 0 < float(printed["pm_d1_deg"])
    assert float(printed["pm_deg"]) == float(printed["pm_cm_deg"])
