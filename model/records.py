import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import floquad_model as fm  # noqa: E402

NOMINAL = ROOT / "build" / "model" / "tt" / "spec" / "model" / "tt"
SEEDS = ROOT / "build" / "model" / "seeds" / "spec" / "model"
RECORDS = ROOT / "build" / "model" / "records.txt"
DOC = ROOT / "doc"

INCM = 0.95
VOCM = 0.9
EDGE = 1e-9
PAIR_NAMES = [f"{i + 1}{j + 1}" for i, j in fm.PAIRS]

# video ramps
STEP = 0.25e-9
RAMP_START = 0.5e-6
RAMP_STOP = 4.5e-6
STAIR_STEPS = 8
STAIR_LENGTH = 0.5e-6
RAMP_SPAN = 0.1
RAMP_RUN = 6e-6
SETTLED_WINDOW = 50e-9

# ground shift: tones on whole periods of the window, and a pulse with 1 ns edges
TONES = [(100e3, 0.03), (1e6, 0.03), (5e6, 0.02), (20e6, 0.02)]
SHIFT_RUN = 10e-6
SHIFT_STEP = 0.5e-9
PULSE = 0.1
PULSE_UP = 2e-6
PULSE_DOWN = 7e-6


def seed_folders(seeds):
    return sorted((folder for folder in Path(seeds).glob("*_sample_*") if (folder / "model.json").exists()),
                  key=lambda folder: int(folder.name.rsplit("_", 1)[1]))


def edge(time, at, height):
    """A step of this height at `at`, rising linearly over one edge time."""
    return height * np.clip((time - at) / EDGE, 0, 1)


def pair_differences(waves):
    return np.array([waves[i] - waves[j] for i, j in fm.PAIRS])


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# video ramps

def video_pins(time):
    """Staircase of eight steps on IN1 - IN2 and a linear ramp on IN3 - IN4, both up to 100 mV."""
    stair = sum(edge(time, RAMP_START + k * STAIR_LENGTH, RAMP_SPAN / STAIR_STEPS) for k in range(STAIR_STEPS))
    ramp = RAMP_SPAN * np.clip((time - RAMP_START) / (RAMP_STOP - RAMP_START), 0, 1)
    return INCM + np.array([stair / 2, -stair / 2, ramp / 2, -ramp / 2])


def video_ramp(model):
    time = np.arange(0, RAMP_RUN, STEP)
    pins = video_pins(time)
    outputs = model.respond(time, pins, VOCM)
    error = pair_differences(outputs) - pair_differences(pins)
    return time, pins, outputs, error


def ramp_figures(time, error):
    worst = np.max(np.abs(error), axis=0)
    settled = worst[time > RAMP_RUN - SETTLED_WINDOW]

    # each stair's last 50 ns, before the next edge
    ends = RAMP_START + STAIR_LENGTH * np.arange(1, STAIR_STEPS + 1)
    stair_settled = max(np.max(worst[(time > end - SETTLED_WINDOW) & (time < end)]) for end in ends)

    # IN3 - IN4 alone, away from the ramp's corners
    ramp = fm.PAIRS.index((2, 3))
    middle = (time > RAMP_START + 0.5e-6) & (time < RAMP_STOP - 0.5e-6)
    tracking = np.mean(error[ramp, middle])

    return {"ramp_peak_error_mv": np.max(worst) * 1e3,
            "ramp_settled_error_mv": np.max(settled) * 1e3,
            "stair_settled_error_mv": stair_settled * 1e3,
            "ramp_tracking_error_mv": tracking * 1e3}


def draw_video_ramp(nominal, run_name, path):
    time, pins, outputs, error = video_ramp(nominal)
    microseconds = time * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    inputs = pair_differences(pins)
    output_differences = pair_differences(outputs)
    for pair, color in (("12", "C0"), ("34", "C1")):
        row = PAIR_NAMES.index(pair)
        top.plot(microseconds, inputs[row] * 1e3, color=color, linewidth=0.8, linestyle="--",
                 label=f"IN{pair[0]} - IN{pair[1]}")
        top.plot(microseconds, output_differences[row] * 1e3, color=color, linewidth=0.8,
                 label=f"OUT{pair[0]} - OUT{pair[1]}")
    top.set_ylabel("difference (mV)")
    top.legend(fontsize=7, ncol=2)
    top.grid(True, linewidth=0.3)

    for row, name in enumerate(PAIR_NAMES):
        bottom.plot(microseconds, error[row] * 1e3, linewidth=0.6, label=f"pair {name}")
    peak = np.max(np.abs(error)) * 1e3
    bottom.set_ylim(-1.5, 1.5)
    bottom.text(0.01, 0.04, f"edges reach {peak:.1f} mV, clipped", transform=bottom.transAxes, fontsize=7)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("output minus input difference (mV)")
    bottom.legend(fontsize=7, ncol=6, loc="lower right")
    bottom.grid(True, linewidth=0.3)

    figure.suptitle(f"Error model at tt, fitted on the extracted input stage ({run_name})\n"
                    "staircase on IN1 - IN2, ramp on IN3 - IN4, pins at 0.95 V, 1 ns edges", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# common-mode interference

def tones(time):
    return sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in TONES)


def pulse(time):
    return edge(time, PULSE_UP, PULSE) - edge(time, PULSE_DOWN, PULSE)


def ground_shift(time):
    return tones(time) + pulse(time)


def common_mode_transfer(model, frequency):
    """Each output difference per volt of pin common mode, signed, over frequency.

    The static part comes from the gain matrix, where the taps' mismatch leaves common mode in the
    differences; the loop's T / (1 + T) carries it up in frequency, as in rejection_db.
    """
    static = model.gain_matrix() @ np.ones(fm.CHANNELS)
    loop = model.loop(frequency)
    shape = (loop / (1 + loop)) / (model.loop(0.0) / (1 + model.loop(0.0)))
    return np.array([static[i] - static[j] for i, j in fm.PAIRS])[:, None] * shape[None, :]


def interference(model, shape=ground_shift):
    """Output differences for the ground shift on all four pins, through the periodic window.

    respond() takes the pins about their average, so the common mode that the taps leak
    never reaches it; the leak is applied here in frequency instead.
    """
    time = np.arange(0, SHIFT_RUN, SHIFT_STEP)
    shift = shape(time)
    frequency = np.fft.rfftfreq(time.size, SHIFT_STEP)
    spectrum = np.fft.rfft(shift)
    differences = np.fft.irfft(common_mode_transfer(model, frequency) * spectrum, n=time.size)
    return time, shift, frequency, differences


def amplitude_spectrum(wave):
    return 2 * np.abs(np.fft.rfft(wave)) / wave.size


def worst_rejection(model, frequency):
    with np.errstate(divide="ignore"):
        return model.rejection_db(np.atleast_1d(frequency))


def worst_seed(seeds):
    return min(seeds, key=lambda seed: worst_rejection(seed, 1e6)[0])


def draw_interference(seeds, worst, run_name, path):
    time, shift, _, differences = interference(worst)
    _, _, frequency, tone_differences = interference(worst, tones)
    worst_pair = np.argmax(np.max(np.abs(differences), axis=1))
    label = f"OUT{PAIR_NAMES[worst_pair][0]} - OUT{PAIR_NAMES[worst_pair][1]}"

    figure, (left, middle, right) = plt.subplots(1, 3, figsize=(11, 3.4), dpi=100)
    left.plot(time * 1e6, differences[worst_pair] * 1e6, color="C3", linewidth=0.5, label=label)
    left.set_xlabel("time (us)")
    left.set_ylabel(f"{label} (uV)")
    shift_axis = left.twinx()
    shift_axis.plot(time * 1e6, shift * 1e3, color="grey", linewidth=0.4)
    shift_axis.set_ylabel("ground shift on all pins (mV)", color="grey")
    left.set_zorder(shift_axis.get_zorder() + 1)
    left.patch.set_visible(False)
    left.grid(True, linewidth=0.3)

    # tones alone: the pulse's comb of odd harmonics would cover them
    shown = frequency > 0
    middle.loglog(frequency[shown], amplitude_spectrum(tones(time))[shown], color="grey", linewidth=0.6,
                  label="tones on all pins")
    middle.loglog(frequency[shown], amplitude_spectrum(tone_differences[worst_pair])[shown], color="C3",
                  linewidth=0.8, label=label)
    middle.set_xlim(5e4, 1e8)
    middle.set_ylim(1e-8, 0.1)
    middle.set_xlabel("frequency (Hz)")
    middle.set_ylabel("amplitude (V)")
    middle.legend(fontsize=7, loc="upper left")
    middle.grid(True, linewidth=0.3)

    grid = np.logspace(4, 9, 401)
    for seed in seeds:
        right.semilogx(grid, worst_rejection(seed, grid), linewidth=0.5, color="C0", alpha=0.6)
    right.semilogx(grid, worst_rejection(worst, grid), linewidth=1.0, color="C3", label="worst seed at 1 MHz")
    right.axhline(45, color="grey", linewidth=0.5, linestyle="--", label="45 dB, macro row at 1 MHz")
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("worst pair's rejection (dB)")
    right.legend(fontsize=7, loc="upper left")
    right.grid(True, linewidth=0.3)

    figure.suptitle(f"Error model at tt, {len(seeds)} mismatch seeds, fitted on the extracted input stage "
                    f"({run_name})\n"
                    "ground shift of four tones and a 100 mV pulse with 1 ns edges on all pins, worst seed at 1 MHz",
                    fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# records

def records(nominal, seeds):
    figures = {"bw_model_mhz": nominal.bandwidth_hz() / 1e6}

    time, _, _, error = video_ramp(nominal)
    figures.update(ramp_figures(time, error))
    if seeds:
        settled = [ramp_figures(time, video_ramp(seed)[3])["ramp_settled_error_mv"] for seed in seeds]
        figures["ramp_settled_error_worst_seed_mv"] = max(settled)
        offsets = [np.max(np.abs(pair_differences(seed.output_offsets()))) for seed in seeds]
        figures["output_offset_worst_seed_mv"] = max(offsets) * 1e3
        figures["output_offset_3sigma_mv"] = 3 * np.std(np.concatenate(
            [pair_differences(seed.output_offsets()) for seed in seeds])) * 1e3

        rejection = {frequency: [worst_rejection(seed, frequency)[0] for seed in seeds]
                     for frequency in (1e6, 20e6)}
        worst = worst_seed(seeds)
        figures["rejection_1mhz_worst_seed_db"] = min(rejection[1e6])
        figures["rejection_1mhz_median_db"] = float(np.median(rejection[1e6]))
        figures["rejection_20mhz_worst_seed_db"] = min(rejection[20e6])

        for name, shape in (("interference", ground_shift), ("tones", tones), ("pulse", pulse)):
            differences = interference(worst, shape)[3]
            figures[f"{name}_peak_worst_seed_uv"] = np.max(np.abs(differences)) * 1e6
    return figures


# model against the offset testbench

class RecordError(RuntimeError):
    pass


def testbench_offsets(folder):
    """Each sample's six pair offsets (mV) from the offset testbench's run logs, by seed."""
    samples = {}
    for log in Path(folder).glob("offset/*_sample_*/run.log"):
        found = dict(re.findall(r"^vos(\d\d)_mv = (\S+)$", log.read_text(), re.M))
        if sorted(found) != sorted(PAIR_NAMES):
            raise RecordError(f"{log}: not every pair's offset is printed")
        samples[int(log.parent.name.rsplit("_", 1)[1])] = np.array([float(found[name]) for name in PAIR_NAMES])
    if not samples:
        raise RecordError(f"no offset testbench samples under {folder}")
    return samples


def model_offsets(folders):
    """Each seed's six pair offsets (mV) from the model's output offsets, by seed."""
    return {int(folder.name.rsplit("_", 1)[1]): pair_differences(fm.load(folder / "model.json").output_offsets()) * 1e3
            for folder in folders}


def macro_offsets(folders):
    """Each seed's six pair offsets (mV) at the operating point of the model run's own macro, by seed."""
    offsets = {}
    for folder in folders:
        outputs = json.loads((folder / "model.json").read_text()).get("operating_outputs")
        if outputs is None:
            raise RecordError(f"{folder}: the model run keeps no operating point of its macro")
        offsets[int(folder.name.rsplit("_", 1)[1])] = pair_differences(outputs) * 1e3
    return offsets


def agreement(measured, modelled):
    return {"slope": np.polyfit(measured, modelled, 1)[0], "correlation": np.corrcoef(measured, modelled)[0, 1],
            "model_3sigma_mv": 3 * np.std(modelled), "testbench_3sigma_mv": 3 * np.std(measured),
            "largest_difference_mv": np.max(np.abs(modelled - measured))}


def seed_comparison(modelled, measured):
    """Slope, correlation and both 3 sigma of the model's offsets against the testbench's, seed for seed.

    Each pair has its own figures, and "all" pools the six pairs.
    """
    shared = sorted(set(modelled) & set(measured))
    if len(shared) < 3:
        raise RecordError(f"only {len(shared)} seeds in both the model and the offset testbench")
    x = np.array([measured[seed] for seed in shared])
    y = np.array([modelled[seed] for seed in shared])
    figures = {name: agreement(x[:, k], y[:, k]) for k, name in enumerate(PAIR_NAMES)}
    figures["all"] = agreement(x.ravel(), y.ravel())
    rows = [(seed, measured[seed], modelled[seed]) for seed in shared]
    return figures, rows


def main():
    parser = argparse.ArgumentParser(description="Figures of the error model beyond the transistor benches' reach")
    parser.add_argument("--nominal", type=Path, default=NOMINAL, help="model run at tt")
    parser.add_argument("--seeds", type=Path, default=SEEDS, help="folder of the mismatch seeds' model runs")
    parser.add_argument("--records", type=Path, default=RECORDS)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--offsets", type=Path, help="spec folder of an offset testbench run over the same seeds")
    arguments = parser.parse_args()

    nominal = fm.load(arguments.nominal / "model.json")
    folders = seed_folders(arguments.seeds)
    seeds = [fm.load(folder / "model.json") for folder in folders]
    if not seeds:
        print(f"records: no seeds under {arguments.seeds}, the tt model alone", file=sys.stderr)

    figures = records(nominal, seeds)
    arguments.records.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"{name} = {value:.4g}" for name, value in figures.items()]
    arguments.records.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))

    if arguments.offsets:
        measured = testbench_offsets(arguments.offsets)
        # the model run's own macro first: it must be the testbench's die, seed for seed
        for name, modelled in (("macro", macro_offsets(folders)), ("model", model_offsets(folders))):
            comparison, rows = seed_comparison(modelled, measured)
            print(f"{name} against {relative(arguments.offsets)}, seed for seed, pairs {' '.join(PAIR_NAMES)} (mV):")
            for seed, tested, found in rows:
                print(f"  seed {seed:2d}  testbench {' '.join(f'{v:6.2f}' for v in tested)}"
                      f"  {name} {' '.join(f'{v:6.2f}' for v in found)}")
            print(f"  {len(rows)} seeds  " + "  ".join(f"{figure:>10}" for figure in comparison["all"]))
            for pair, figures in comparison.items():
                print(f"  pair {pair:>3}  " + "  ".join(f"{value:10.5g}" for value in figures.values()))

    draw(arguments.nominal, arguments.seeds, arguments.doc)
    return 0


def draw(nominal_folder, seeds_folder, doc):
    """The video ramp at tt, and the interference where there are seeds."""
    nominal = fm.load(Path(nominal_folder) / "model.json")
    seeds = [fm.load(folder / "model.json") for folder in seed_folders(seeds_folder)]
    draw_video_ramp(nominal, relative(nominal_folder), Path(doc) / "video_ramp.png")
    if seeds:
        draw_interference(seeds, worst_seed(seeds), relative(seeds_folder), Path(doc) / "interference.png")


if __name__ == "__main__":
    sys.exit(main())
