import math
import shutil

import numpy as np
import pytest

import error_model
import floquad_model as fm
import records
from conftest import CASES

BENCH = CASES.parents[1] / "bench"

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


# channel offsets

PLANTED_MV = np.array([2.0, -0.5, 1.0, -2.5])


def pin_pull(model):
    return fm.differential_part(model.direct() + model.tap * model.cross())


def test_planted_offset_comes_back_with_its_sign():
    # forward_offset.txt plants an output offset of +2.0, -0.5, +1.0, -2.5 mV: its servo holds
    # the outputs 0.45 uV per mV of it above a common level, which is the servo's current in uA
    model = macro()
    model.offsets = error_model.channel_offsets(CASES / "forward_offset.txt", pin_pull(model))
    outputs = model.output_offsets()
    assert outputs * 1e3 == pytest.approx(PLANTED_MV, rel=1e-3)
    assert model.offsets.mean() == pytest.approx(0, abs=1e-12)

    # closed loop, pins equal: the outputs must move the drains by what the servo put in, reversed
    point = error_model.point_table(CASES / "forward_offset.txt")
    servo = np.array([point[f"v(out{k})"] for k in range(1, 5)])
    drawn = model.cross() @ ((1 - model.tap) * outputs)
    assert drawn - drawn.mean() == pytest.approx(servo.mean() - servo, rel=1e-6)


def test_macro_offset_stays_out_of_the_drains(tmp_path):
    # the macro's own operating point carries an offset of -1.0, +1.8, -2.2, +1.4 mV; the forward
    # testbench's drains must see none of it, or the servo would cancel the die's own offset
    shutil.copy(CASES / "operating_offset.txt", tmp_path / "operating.txt")
    values = error_model.write_operating_point(tmp_path)
    params = dict(item.split("=") for item in (tmp_path / "operating.spice").read_text().split()[1:])
    assert float(params["output_mean"]) == pytest.approx(0.8982, abs=1e-9)
    assert float(params["pin_mean"]) == pytest.approx(0.9488, abs=1e-9)
    assert values["out3"] - values["out2"] == pytest.approx(-4.0e-3, abs=1e-9)

    held = drain_sources(BENCH / "model_forward.spice")
    assert held == ["{pin_mean}"] * 4 + ["{output_mean}"] * 4


def deck_lines(deck):
    return [line.split() for line in deck.read_text().splitlines() if line.strip() and not line.startswith("*")]


def drain_sources(deck):
    """Values of the sources on the pins and outputs of the input stage that drives the fold nodes."""
    lines = deck_lines(deck)
    drains = [words for words in lines if words[0] == "xdrains"]
    assert len(drains) == 1
    sources = {words[1]: " ".join(words[3:]) for words in lines if words[0].lower().startswith("v") and words[2] == "0"}
    return [sources[node] for node in drains[0][1:9]]


def test_block_decks_sit_at_the_macro_operating_point():
    # a servo against VOCM fights the common-mode loop's offset, and a bias without the
    # fixture's shunt runs the tails 5 % low
    servo = [words for words in deck_lines(BENCH / "model_forward.spice") if words[0].startswith("gservo")]
    assert [words[3:5] for words in servo] == [[f"low{k}", "average"] for k in range(1, 5)]
    for deck in ("model_macro.spice", "model_input.spice", "model_forward.spice"):
        lines = deck_lines(BENCH / deck)
        assert [words[13] for words in lines if words[0] == "xfixture"] == ["ibias"]
        assert not [words for words in lines if words[0].lower().startswith("i") and "ibias" in words[1:3]]


def test_offsets_refuse_a_bad_table(tmp_path):
    pull = pin_pull(macro())
    with pytest.raises(ValueError):
        error_model.channel_offsets(CASES / "garbled_table.txt", pull)
    with pytest.raises(ValueError):
        error_model.channel_offsets(tmp_path / "forward_operating.txt", pull)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(line.rsplit(None, 3)[0] for line in (CASES / "forward_offset.txt").read_text().splitlines()))
    with pytest.raises(ValueError):
        error_model.channel_offsets(cut, pull)
    with pytest.raises(ValueError):
        error_model.channel_offsets(CASES / "forward_offset.txt", 0.0)


# model against the offset testbench

def test_seed_comparison_gives_slope_and_sign():
    measured = {1: np.array([1.0, -2.0, 0.5, 3.0, -1.5, 0.2]), 2: np.array([-0.7, 2.2, -3.1, 0.4, 1.1, -0.9]),
                3: np.array([0.3, 0.8, -1.2, -2.5, 2.0, 1.6]), 4: np.array([-1.9, -0.4, 2.6, 1.3, -0.2, -2.2])}
    same_die = {seed: 1.5 * values for seed, values in measured.items()}
    other_die = {1: measured[2], 2: measured[3], 3: measured[4], 4: measured[1]}
    flipped = {seed: -values for seed, values in measured.items()}

    figures, rows = records.seed_comparison(same_die, measured)
    assert list(figures) == records.PAIR_NAMES + ["all"]
    for pair in figures.values():
        assert (pair["slope"], pair["correlation"]) == pytest.approx((1.5, 1.0))
        assert pair["model_3sigma_mv"] == pytest.approx(1.5 * pair["testbench_3sigma_mv"])
    assert figures["12"]["testbench_3sigma_mv"] == pytest.approx(3 * np.std([1.0, -0.7, 0.3, -1.9]))
    assert [seed for seed, _, _ in rows] == [1, 2, 3, 4]
    assert records.seed_comparison(flipped, measured)[0]["34"]["slope"] == pytest.approx(-1.0)
    assert abs(records.seed_comparison(other_die, measured)[0]["all"]["correlation"]) < 0.5


def test_seed_comparison_needs_shared_seeds():
    with pytest.raises(records.RecordError):
        records.seed_comparison({1: np.zeros(6), 2: np.zeros(6)}, {3: np.zeros(6), 4: np.zeros(6)})


def test_testbench_offsets_refuse_a_cut_log(tmp_path):
    for seed, last in ((1, "vos34_mv = -2.91229\n"), (2, "")):
        folder = tmp_path / "offset" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        pairs = "".join(f"vos{name}_mv = {0.1 * k:g}\n" for k, name in enumerate(records.PAIR_NAMES[:-1]))
        (folder / "run.log").write_text(pairs + last)
    with pytest.raises(records.RecordError):
        records.testbench_offsets(tmp_path)
    (tmp_path / "offset" / "tt_sample_2" / "run.log").unlink()
    assert records.testbench_offsets(tmp_path)[1][-1] == pytest.approx(-2.91229)
    with pytest.raises(records.RecordError):
        records.testbench_offsets(tmp_path / "nothing")
