"""Draws the figures of the documents from the runs that `make plots` and `make model` leave in build/.

The ac, function and offset testbenches come from `signoff sim` at tt into build/signoff and
build/plots; the error model's runs at tt and over mismatch seeds come from build/model.
"""

import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
OFFSET_RUN = ROOT / "build" / "plots" / "offset" / "spec"
MODEL_NOMINAL = ROOT / "build" / "model" / "tt" / "spec" / "model" / "tt"
MODEL_SEEDS = ROOT / "build" / "model" / "seeds" / "spec" / "model"
DOC = ROOT / "doc"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

from waveform import complex_columns, read_table, read_transient, real_columns  # noqa: E402
from model import floquad_model as fm  # noqa: E402
from model import records  # noqa: E402

PAIR_NAMES = records.PAIR_NAMES


def draw_response():
    names, data = read_table(RUNS / "floquad.sim.ac" / "spec" / "ac" / "tt" / "response.txt")
    frequency = data[:, 0]
    (response,) = complex_columns(names, data, ["response"])
    names, data, time = read_transient(RUNS / "floquad.sim.function" / "spec" / "function" / "tt" / "step.txt")
    step_in, step_out = real_columns(names, data, ["step_in", "step_out"])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    left.semilogx(frequency, 20 * np.log10(np.abs(response)))
    left.axhline(-3, color="grey", linewidth=0.5)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("OUT1 - OUT2 (dB), drive on IN1")
    left.set_ylim(-30, 5)
    left.grid(True, which="both", linewidth=0.3)

    window = (time > 190e-9) & (time < 260e-9)
    after = (time[window] - 200e-9) * 1e9
    right.plot(after, step_in[window] * 1e3, label="IN1 - IN2 at the pins")
    right.plot(after, step_out[window] * 1e3, label="OUT1 - OUT2")
    right.set_xlabel("time after the step (ns)")
    right.set_ylabel("mV")
    right.legend(fontsize=8)
    right.grid(True, linewidth=0.3)

    figure.suptitle("floquad at tt, extracted input stage: closed-loop response and 10 mV step on IN1", fontsize=9)
    figure.tight_layout()
    figure.savefig(DOC / "response_tt.png")
    plt.close(figure)


def draw_response_model():
    names, data = read_table(MODEL_NOMINAL / "closed_loop.txt")
    frequency = data[:, 0]
    measured = complex_columns(names, data, ["d12", "d13", "d14"])
    model = fm.load(MODEL_NOMINAL / "model.json")
    predicted = model.closed_loop(frequency)
    bandwidth = {name: fm.minus_3db_hz(frequency, response) for name, response in zip(("12", "13", "14"), measured)}

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3), dpi=100)
    for (name, response), color in zip(zip(("12", "13", "14"), measured), ("C0", "C1", "C2")):
        left.semilogx(frequency, 20 * np.log10(np.abs(response)), color=color, linewidth=0.8,
                      label=f"OUT{name[0]} - OUT{name[1]}, transistors")
        right.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), color=color, linewidth=0.8)
    left.semilogx(frequency, 20 * np.log10(np.abs(predicted)), color="k", linewidth=1.0, linestyle="--",
                  label=f"model, -3 dB at {model.bandwidth_hz() / 1e6:.1f} MHz")
    right.semilogx(frequency, np.degrees(np.unwrap(np.angle(predicted))), color="k", linewidth=1.0,
                   linestyle="--")
    left.axhline(-3, color="grey", linewidth=0.5)
    left.text(0.02, 0.05, f"transistors' -3 dB at {min(bandwidth.values()) / 1e6:.1f} MHz",
              transform=left.transAxes, fontsize=7)
    left.set_ylim(-30, 5)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("output per input difference (dB)")
    left.legend(fontsize=7, loc="center left")
    left.grid(True, which="both", linewidth=0.3)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("phase (deg)")
    right.grid(True, which="both", linewidth=0.3)

    run = records.relative(MODEL_NOMINAL)
    figure.suptitle(f"floquad at tt, closed loop of the transistors (extracted input stage)\n"
                    f"against the error model fitted in the same run, {run}", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "response_model.png")
    plt.close(figure)


def transistor_offsets():
    """Each sample's six output-pair offsets (mV) from the offset testbench's logs, and the 3-sigma bounds."""
    samples = {}
    for log in OFFSET_RUN.glob("offset/*_sample_*/run.log"):
        found = dict(re.findall(r"^vos(\d\d)_mv = (\S+)$", log.read_text(), re.M))
        if len(found) == len(PAIR_NAMES):
            samples[int(log.parent.name.rsplit("_", 1)[1])] = [float(found[name]) for name in PAIR_NAMES]
    with open(OFFSET_RUN / "values.csv") as handle:
        bounds = [float(row["value"]) for row in csv.DictReader(handle) if row["row"].startswith("offset_")]
    return samples, (min(bounds), max(bounds))


def model_offsets():
    """Each seed's six output-pair offsets (mV) from the model's output offsets."""
    offsets = {}
    for folder in records.seed_folders(MODEL_SEEDS):
        outputs = fm.load(folder / "model.json").output_offsets()
        offsets[int(folder.name.rsplit("_", 1)[1])] = list(records.pair_differences(outputs) * 1e3)
    return offsets


def draw_offsets():
    measured, bounds = transistor_offsets()
    modelled = model_offsets()
    shared = sorted(set(measured) & set(modelled))

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    edges = np.linspace(-10, 10, 41)
    left.hist(np.ravel(list(measured.values())), bins=edges, alpha=0.6,
              label=f"transistors, {len(measured)} samples")
    if modelled:
        left.hist(np.ravel(list(modelled.values())), bins=edges, alpha=0.6,
                  label=f"model, {len(modelled)} seeds")
    for bound in bounds:
        left.axvline(bound, color="C0", linewidth=0.6, linestyle="--")
    left.axvline(-8, color="grey", linewidth=0.6)
    left.axvline(8, color="grey", linewidth=0.6)
    left.set_xlabel("offset of an output pair (mV), six pairs per sample")
    left.set_ylabel("count")
    left.legend(fontsize=7)
    left.grid(True, linewidth=0.3)

    # sample N of the offset testbench against seed N of the model
    if shared:
        x = np.ravel([measured[n] for n in shared])
        y = np.ravel([modelled[n] for n in shared])
        slope = np.polyfit(x, y, 1)[0]
        right.scatter(x, y, s=6)
        right.plot([-8, 8], [-8, 8], color="grey", linewidth=0.5, label="model equal to transistors")
        right.set_xlabel("transistors (mV)")
        right.set_ylabel("model (mV)")
        right.set_title(f"same seeds, {len(shared)} x 6 pairs: slope {slope:.2f}, "
                        f"correlation {np.corrcoef(x, y)[0, 1]:.2f}", fontsize=8)
        right.legend(fontsize=7)
        right.grid(True, linewidth=0.3)
        print(f"offset model against transistors: slope {slope:.3f} over {len(shared)} seeds")
    else:
        right.set_axis_off()

    figure.suptitle(f"floquad offsets at tt: offset testbench, extracted input stage, dashed at 3 sigma "
                    f"({records.relative(OFFSET_RUN.parent)})\nand error model over mismatch seeds "
                    f"({records.relative(MODEL_SEEDS)})", fontsize=8)
    figure.tight_layout()
    figure.savefig(DOC / "offset_histogram.png")
    plt.close(figure)


def main():
    draw_response()
    draw_offsets()
    if not (MODEL_NOMINAL / "model.json").exists():
        print(f"plots: no model run in {MODEL_NOMINAL}; make model first", file=sys.stderr)
        return 1
    draw_response_model()
    records.draw(MODEL_NOMINAL, MODEL_SEEDS, DOC)
    return 0

if __name__ == "__main__":
    sys.exit(main())
