"""Draws the closed-loop response and the single-input step of the macro at tt.

Reads the curves that the ac and function testbenches write, after
`signoff sim signoff/floquad.toml ac --corner tt` and the same for function.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff"
sys.path.insert(0, str(ROOT / "bench"))

from waveform import complex_columns, read_table, read_transient, real_columns  # noqa: E402


def main():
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
    figure.savefig(ROOT / "doc" / "response_tt.png")
    return 0

if __name__ == "__main__":
    sys.exit(main())
