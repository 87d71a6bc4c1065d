import math

import numpy as np
import pytest

import floquad_model as fm

GM = 0.45e-3
TAIL = 1.2e6


def flat():
    return fm.Section(math.inf)


def macro(gm_direct=GM, gm_cross=GM, tail=TAIL, taps=None):
    return fm.Floquad(gm_direct, tail, gm_cross, tail, 0.5,
                      fm.Loop(6000, 5e3, 150e6), fm.Loop(1e4, 1e3, 50e6, 2e6),
                      flat(), flat(), taps=taps)


# reference closed forms, MOS (beta0 infinite)

def reference_constants(gm, r_load, r_tail):
    b = gm * r_tail
    scale = gm * r_load / 2
    direct_own = -scale * 3 * (1 + 1 / b) / (1 + 1 / (2 * b))
    direct_other = scale / (1 + 1 / (2 * b))
    cross_own = scale * 3 / (1 + 1 / (2 * b))
    cross_other = -scale * (1 + 1 / b) / (1 + 1 / (2 * b))
    return direct_own, direct_other, cross_own, cross_other


def reference_d_e(gm, r_load, r_tail):
    b = gm * r_tail
    d = gm * r_load / 8 * (4 + 3 / b) / (1 + 1 / (2 * b))
    e = -gm * r_load / 8 * (4 + 1 / b) / (1 + 1 / (2 * b))
    return d, e


@pytest.mark.parametrize("r_tail", [2 / GM, 20 / GM])
def test_gain_constants_match_the_reference(r_tail):
    r_load = 10e3
    direct = fm.gain_constants(GM, r_tail, r_load)
    cross = fm.gain_constants(GM, r_tail, r_load, crossed=True)
    expected = reference_constants(GM, r_load, r_tail)
    assert np.allclose(direct + cross, expected, rtol=1e-9, atol=0)


@pytest.mark.parametrize("r_tail", [2 / GM, 20 / GM])
def test_differential_gains_are_four_d_and_four_e(r_tail):
    r_load = 10e3
    d, e = reference_d_e(GM, r_load, r_tail)
    direct = -r_load * fm.quad_matrix(GM, r_tail)
    cross = -r_load * fm.quad_matrix(GM, r_tail, crossed=True)
    assert fm.differential_part(direct) == pytest.approx(-4 * d, rel=1e-9)
    assert fm.differential_part(cross) == pytest.approx(-4 * e, rel=1e-9)


def test_tail_impedance_sets_the_common_mode_leak():
    # 3 gm / (1 + 2 gm R) per channel, so halving R nearly doubles it
    for r_tail in (2 / GM, 4 / GM):
        leak = fm.common_part(fm.quad_matrix(GM, r_tail))
        assert leak == pytest.approx(3 * GM / (1 + 2 * GM * r_tail), rel=1e-9)


def test_quad_fit_recovers_gm_and_tail():
    for crossed in (False, True):
        for gm, r_tail in ((0.3e-3, 0.8e6), (0.6e-3, 2.5e6)):
            fitted = fm.fit_quad(fm.quad_matrix(gm, r_tail, crossed), crossed)
            assert fitted == pytest.approx((gm, r_tail), rel=1e-6)


# static map

def test_single_input_gives_three_to_minus_one():
    step = np.array([0.1, 0, 0, 0])
    outputs = macro().gain_matrix() @ step
    assert outputs[0] > 0
    assert outputs[1:] == pytest.approx(np.full(3, -outputs[0] / 3), rel=1e-9)
    assert outputs[0] == pytest.approx(0.075, rel=0.005)


def test_common_mode_maps_to_zero():
    assert np.abs(macro().gain_matrix() @ np.ones(4)).max() < 1e-12


def test_differences_map_to_themselves():
    model = macro()
    b = GM * TAIL
    for difference in (np.array([1, -1, 0, 0]), np.array([0.5, 0.5, -0.5, -0.5]), np.array([0, 1, 0, -1])):
        outputs = model.gain_matrix() @ difference
        assert outputs == pytest.approx(difference * (1 + 4 / (1 + 4 * b)), rel=1e-9)


def test_gain_follows_the_quads_ratio():
    # 2 gD/gB - 1: a 1 % stronger direct quad gives about 2 % more gain
    stronger = macro(gm_direct=1.01 * GM).dc_gain()
    assert stronger - macro().dc_gain() == pytest.approx(0.02, rel=0.01)


def test_tap_mismatch_reaches_the_outputs():
    taps = np.array([0.501, 0.5, 0.5, 0.5])
    outputs = macro(taps=taps).gain_matrix() @ np.ones(4)
    # a common-mode volt moves tap 1 by 1 mV more than the others; the loop copies it
    # to output 1 over 1 - k, so about -2 mV, shared out as a difference
    assert outputs[0] - outputs[1] == pytest.approx(-0.001 / 0.499, rel=0.01)
    assert np.mean(outputs) == pytest.approx(0, abs=1e-12)


# loop dynamics

def second_order_bandwidth(dc_gain, pole1_hz, pole2_hz):
    w1, w2 = 2 * math.pi * pole1_hz, 2 * math.pi * pole2_hz
    wn = math.sqrt(w1 * w2 * (1 + dc_gain))
    zeta = (w1 + w2) / (2 * wn)
    return wn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2)) / (2 * math.pi)


@pytest.mark.parametrize("dc_gain, pole1, pole2", [(6000, 5e3, 150e6), (1e4, 2e3, 40e6)])
def test_known_pole_pair_gives_its_bandwidth(dc_gain, pole1, pole2):
    model = macro()
    model.differential = fm.Loop(dc_gain, pole1, pole2)
    assert model.bandwidth_hz() == pytest.approx(second_order_bandwidth(dc_gain, pole1, pole2), rel=2e-3)


def test_loop_fit_recovers_a_pole_pair():
    frequency = np.logspace(5, 9, 161)
    loop = fm.Loop(6000, 5e3, 150e6)
    fitted, rms = fm.fit_loop(frequency, loop(frequency), "known")
    assert (fitted.dc_gain, fitted.pole1_hz, fitted.pole2_hz) == pytest.approx((6000, 5e3, 150e6), rel=1e-5)
    assert rms < 1e-6


def test_loop_fit_refuses_a_right_half_plane_zero():
    frequency = np.logspace(5, 9, 161)
    s = 2j * np.pi * frequency
    ratio = fm.Loop(6000, 5e3, 150e6)(frequency) * (1 - s / (2 * np.pi * 60e6))
    with pytest.raises(fm.FitError):
        fm.fit_loop(frequency, ratio, "zero")


def test_section_fit_finds_a_right_half_plane_zero():
    frequency = np.logspace(5, 9, 161)
    section = fm.Section(150e6, -300e6)
    fitted = fm.fit_section(frequency, 2.5 * section(frequency), "known", stop_hz=1.5e8)
    assert (fitted.pole_hz, fitted.zero_hz) == pytest.approx((150e6, -300e6), rel=1e-2)


def test_minus_3db_of_one_pole():
    frequency = np.logspace(5, 9, 801)
    response = 2 / (1 + 1j * frequency / 30e6)
    assert fm.minus_3db_hz(frequency, response) == pytest.approx(30e6, rel=1e-3)


def test_minus_3db_outside_the_sweep_fails():
    frequency = np.logspace(5, 7, 81)
    with pytest.raises(fm.FitError):
        fm.minus_3db_hz(frequency, 1 / (1 + 1j * frequency / 30e6))


def test_polynomials_equal_the_closed_loop():
    model = macro()
    model.output_pull = fm.Section(130e6, -300e6)
    model.pin_pull = fm.Section(250e6, -150e6)
    frequency = np.logspace(5, 9, 17)
    numerator, denominator = model.closed_loop_polynomials()
    s = 2j * np.pi * frequency
    assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(model.closed_loop(frequency), rel=1e-9)


def test_step_settles_to_the_three_to_minus_one_pattern():
    model = macro()
    time = np.arange(0, 400e-9, 0.1e-9)
    pins = np.full((4, time.size), 0.95)
    pins[0, time > 50e-9] += 0.01
    outputs = model.respond(time, pins, 0.9)
    settled = outputs[:, -1] - 0.9
    assert settled[0] == pytest.approx(0.0075 * model.dc_gain(), rel=1e-3)
    assert settled[1:] == pytest.approx(np.full(3, -settled[0] / 3), rel=1e-3)
    assert outputs[0, time < 50e-9] == pytest.approx(0.9, abs=1e-9)
