import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import floquad_model as fm  # noqa: E402
from model import noise  # noqa: E402

import waveform  # noqa: E402

DECKS = ["model_macro.spice", "model_input.spice", "model_forward.spice", "model_noise.spice"]
INCM = 0.95
VOCM = 0.9


class SimulationError(RuntimeError):
    pass


def simulate(run, deck):
    log = run / (Path(deck).stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.strip().lower().startswith("error")]
    if status.returncode != 0 or failed:
        raise SimulationError(f"{deck} failed, see {log}")


def ac_table(path):
    """The frequency and each complex vector of an ac table, by name."""
    names, data = waveform.read_table(path)
    vectors = list(dict.fromkeys(names[1:]))
    return data[:, 0], dict(zip(vectors, waveform.complex_columns(names, data, vectors)))


def point_table(path):
    """Each vector of an operating-point table, by name."""
    names, data = waveform.read_table(path, rows=1)
    return {name: float(column[-1]) for name, column in zip(names, waveform.real_columns(names, data, names))}


def write_setup(run):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    (run / "model_setup.spice").write_text(
        f".include {header}\n.include {netlist}\n"
        f".include {ROOT / 'circuit/floquad.spice'}\n.include {ROOT / 'bench/fixture.spice'}\n"
        f".param incm={INCM} vocm={VOCM}\n")
    for deck in DECKS:
        shutil.copy(ROOT / "bench" / deck, run / deck)


def write_operating_point(run):
    point = point_table(run / "operating.txt")
    names = {"v(in1)": "in1", "v(in2)": "in2", "v(in3)": "in3", "v(in4)": "in4",
             "v(out1)": "out1", "v(out2)": "out2", "v(out3)": "out3", "v(out4)": "out4",
             "a1": "a1", "a2": "a2", "a3": "a3", "a4": "a4", "cmc": "cmc"}
    values = {param: point[vector] for vector, param in names.items()}
    values["pin_mean"] = np.mean([values[f"in{k}"] for k in range(1, 5)])
    values["output_mean"] = np.mean([values[f"out{k}"] for k in range(1, 5)])
    (run / "operating.spice").write_text(
        ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items()) + "\n")
    return values


def channel_offsets(path, pull):
    """Each channel's input-referred offset from the forward testbench's operating point.

    The servo puts 1 A per volt of each output's distance from the outputs' average into its
    fold node, which is the current by which the channel's drains, at the mean pins and
    outputs, overdraw their fold. A pin difference draws the same through the pins' pull.
    """
    if not np.isfinite(pull) or pull == 0:
        raise ValueError(f"no pull on the drains to refer the offsets to ({pull})")
    point = point_table(path)
    names = [f"v(out{k})" for k in range(1, 5)]
    missing = [name for name in names if name not in point]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    servo = np.array([point[name] for name in names])
    return (servo - servo.mean()) / pull


def transistor_bandwidth(run):
    frequency, table = ac_table(run / "closed_loop.txt")
    return min(fm.minus_3db_hz(frequency, table[name]) for name in ("d12", "d13", "d14")), frequency, table


def parameters(run):
    """The model's parameters from the block runs."""
    frequency, from_pin = ac_table(run / "from_pin.txt")
    _, from_output = ac_table(run / "from_output.txt")
    currents = point_table(run / "fold_currents.txt")

    # drain currents per volt, one column each
    drain_pin = -np.array([from_pin[f"i(va{k})"] for k in range(1, 5)])
    drain_output = -np.array([from_output[f"i(va{k})"] for k in range(1, 5)])
    tap_pin = from_pin["v(xinput.f1)"]
    tap_output = from_output["v(xinput.f1)"]

    # quads apart at the low end: G_B = drain_output / (1 - k), G_D = drain_pin - k G_B
    cross = fm.symmetric_from_column(np.real(drain_output[:, 0]) / np.real(tap_output[0]))
    direct = fm.symmetric_from_column(np.real(drain_pin[:, 0]) - np.real(tap_pin[0]) * cross[:, 0])
    gm_direct, tail_direct = fm.fit_quad(direct, crossed=False)
    gm_cross, tail_cross = fm.fit_quad(cross, crossed=True)

    # differential loop: the fold and output stage's two poles, then the outputs' pull
    _, forward = ac_table(run / "forward_differential.txt")
    transimpedance = forward["v(out1)"]
    pull_output = drain_output[0] - drain_output[1]
    pull_pin = drain_pin[0] - drain_pin[1]
    differential, differential_rms = fm.fit_loop(frequency, transimpedance * pull_output[0],
                                                 "differential loop", tolerance=math.inf)
    output_pull = fm.fit_section(frequency, pull_output, "outputs' pull", stop_hz=1.5e8)
    pin_pull = fm.fit_section(frequency, pull_pin, "pins' pull", stop_hz=1.5e8)

    # common-mode loop, opened at CMC
    _, common = ac_table(run / "forward_common.txt")
    common_loop, common_rms = fm.fit_loop(frequency, -common["v(cmc)"], "common-mode loop",
                                          floor=0.3, ceiling=30, zero=True, tolerance=math.inf)

    # each tap's share of its pin, from the operating point
    point = point_table(run / "operating.txt")
    taps = np.array([(currents[f"v(xinput.f{k})"] - point[f"v(out{k})"])
                     / (point[f"v(in{k})"] - point[f"v(out{k})"]) for k in range(1, 5)])

    offsets = channel_offsets(run / "forward_operating.txt", np.real(pull_pin[0]))

    density = noise.read_noise(run / "noise.raw")

    model = fm.Floquad(gm_direct, tail_direct, gm_cross, tail_cross, float(np.real(tap_pin[0])),
                       differential, common_loop, output_pull, pin_pull,
                       offsets=offsets, taps=taps, noise_density=density)
    fits = {"differential_rms": differential_rms, "common_rms": common_rms}
    return model, fits


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    write_setup(run)
    simulate(run, "model_macro.spice")
    point = write_operating_point(run)
    for deck in ("model_input.spice", "model_forward.spice", "model_noise.spice"):
        simulate(run, deck)

    model, fits = parameters(run)
    measured, _, _ = transistor_bandwidth(run)
    predicted = model.bandwidth_hz()
    error = abs(predicted / measured - 1) * 100

    frequency, density = model.noise_density
    figures = {
        "gm_direct_ms": model.gm_direct * 1e3,
        "gm_cross_ms": model.gm_cross * 1e3,
        "tail_direct_mohm": model.tail_direct / 1e6,
        "tail_cross_mohm": model.tail_cross / 1e6,
        "tap": model.tap,
        "gain": model.dc_gain(),
        "loop_gain_db": 20 * np.log10(model.differential.dc_gain),
        "loop_pole1_khz": model.differential.pole1_hz / 1e3,
        "loop_pole2_mhz": model.differential.pole2_hz / 1e6,
        "loop_pm_deg": model.loop_margin_deg(),
        "output_pull_pole_mhz": model.output_pull.pole_hz / 1e6,
        "output_pull_zero_mhz": model.output_pull.zero_hz / 1e6,
        "pin_pull_pole_mhz": model.pin_pull.pole_hz / 1e6,
        "pin_pull_zero_mhz": model.pin_pull.zero_hz / 1e6,
        "cm_loop_crossover_mhz": model.common.crossover_hz() / 1e6,
        "cm_loop_zero_mhz": model.common.zero_hz / 1e6,
        "fit_rms": max(fits.values()),
        "noise_uv": noise.rms_noise(frequency, density, predicted) * 1e6,
        "noise_nv": float(np.interp(1e6, frequency, density)) * 1e9,
        "bw_model_mhz": predicted / 1e6,
        "bw_transistor_mhz": measured / 1e6,
        "bw_error_pct": error,
    }
    (run / "model.json").write_text(json.dumps({
        "figures": figures, "offsets": list(model.offsets), "taps": list(model.taps),
        "operating_outputs": [point[f"out{k}"] for k in range(1, 5)],
        "tap": model.tap, "differential": vars(model.differential), "common": vars(model.common),
        "output_pull": vars(model.output_pull), "pin_pull": vars(model.pin_pull),
        "gm_direct": model.gm_direct, "tail_direct": model.tail_direct,
        "gm_cross": model.gm_cross, "tail_cross": model.tail_cross}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (fm.FitError, SimulationError, ValueError, KeyError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
