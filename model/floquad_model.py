import json
import math
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize, signal

CHANNELS = 4
PAIRS = [(0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3)]


class FitError(RuntimeError):
    pass


# quadifferential pair

def pair_currents(gm, r_tail, v_left, v_right):
    """Drain currents of one pair whose tail has the Norton impedance r_tail."""
    # source node from KCL: gm (vl - vs) + gm (vr - vs) = vs / r_tail
    v_source = gm * (v_left + v_right) / (2 * gm + 1 / r_tail)
    return gm * (v_left - v_source), gm * (v_right - v_source)


def quad_matrix(gm, r_tail, crossed=False):
    """Drain current drawn from each channel per volt on each gate.

    Each of the six pairs drains into the channels of its own gates, or of the
    other gate's channel in the cross-coupled quad.
    """
    matrix = np.zeros((CHANNELS, CHANNELS), dtype=np.result_type(gm, r_tail, float))
    for gate in range(CHANNELS):
        drive = np.zeros(CHANNELS)
        drive[gate] = 1.0
        for left, right in PAIRS:
            i_left, i_right = pair_currents(gm, r_tail, drive[left], drive[right])
            if crossed:
                i_left, i_right = i_right, i_left
            matrix[left, gate] += i_left
            matrix[right, gate] += i_right
    return matrix


def gain_constants(gm, r_tail, r_load, crossed=False):
    """Own-channel and other-channel voltage gains into a load r_load (A_xx, A_xy)."""
    gains = -r_load * quad_matrix(gm, r_tail, crossed)
    return gains[0, 0], gains[0, 1]


def differential_part(matrix):
    """Eigenvalue of a symmetric four-channel matrix on input differences."""
    return matrix[0, 0] - matrix[0, 1]


def common_part(matrix):
    """Eigenvalue on the common mode: one channel's row sum."""
    return matrix[0, 0] + 3 * matrix[0, 1]


def symmetric_from_column(column):
    """Symmetric matrix from its response to one channel: own entry and mean of the rest."""
    own = column[0]
    other = np.mean(column[1:])
    return other * np.ones((CHANNELS, CHANNELS)) + (own - other) * np.eye(CHANNELS)


def fit_quad(matrix, crossed):
    """gm and tail impedance of the quad whose matrix this is."""
    target = np.array([differential_part(matrix), common_part(matrix)])

    def residual(x):
        model = quad_matrix(math.exp(x[0]), math.exp(x[1]), crossed)
        return np.array([differential_part(model), common_part(model)]) / target - 1

    gm_guess = abs(target[0]) / 2
    r_guess = 3 / (2 * gm_guess * abs(target[1]) / gm_guess) if target[1] != 0 else 1e9
    result = optimize.least_squares(residual, [math.log(gm_guess), math.log(max(r_guess, 1.0))],
                                    xtol=1e-14, ftol=1e-14)
    if not result.success or np.max(np.abs(result.fun)) > 1e-6:
        raise FitError(f"quad fit failed: {result.message}")
    return math.exp(result.x[0]), math.exp(result.x[1])


# loops

@dataclass
class Loop:
    """Return ratio T0 (1 + s/wz) / ((1 + s/w1)(1 + s/w2)).

    The common-mode loop's fast path adds the zero; the differential loop has none.
    """
    dc_gain: float
    pole1_hz: float
    pole2_hz: float
    zero_hz: float = math.inf

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        w1, w2, wz = (2 * np.pi * f for f in (self.pole1_hz, self.pole2_hz, self.zero_hz))
        return self.dc_gain * (1 + s / wz) / ((1 + s / w1) * (1 + s / w2))

    def crossover_hz(self):
        grid = np.logspace(3, 11, 4001)
        magnitude = np.abs(self(grid))
        below = np.nonzero(magnitude < 1)[0]
        return grid[below[0]] if below.size else math.inf


def fit_loop(frequency, ratio, name, floor=0.2, ceiling=math.inf, zero=False, tolerance=0.12):
    """Two-pole fit of a measured return ratio, between where it falls to ceiling and to floor.

    The fit is judged on log magnitude and phase together; a response that two poles
    can't follow (a right-half-plane zero, a third pole near crossover) raises FitError.
    """
    frequency = np.asarray(frequency)
    ratio = np.asarray(ratio)
    if ratio.size < 10 or not np.all(np.isfinite(ratio)):
        raise FitError(f"{name}: no usable return ratio")
    if not -np.pi < np.angle(ratio[0]) < 0:
        raise FitError(f"{name}: return ratio is not negative feedback at the low end")
    magnitude = np.abs(ratio)
    start = int(np.argmax(magnitude <= ceiling))
    below = np.nonzero(magnitude[start:] < floor)[0]
    stop = start + below[0] if below.size else ratio.size
    if stop - start < 8 or magnitude[start] < 1:
        raise FitError(f"{name}: return ratio has no band to fit between {ceiling} and {floor}")
    frequency, ratio = frequency[start:stop], ratio[start:stop]

    unity = frequency[np.argmin(np.abs(np.abs(ratio) - 1))]
    low = frequency[0]
    guess_pole1 = low / 10
    guess_gain = abs(ratio[0]) * low / guess_pole1
    guess = np.log([guess_gain, guess_pole1, 3 * unity] + ([unity / 3] if zero else []))

    def residual(x):
        loop = Loop(*np.exp(x))
        error = np.log(loop(frequency) / ratio)
        return np.concatenate([error.real, error.imag])

    with np.errstate(all="ignore"):
        result = optimize.least_squares(residual, guess, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
    rms = math.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > tolerance:
        raise FitError(f"{name}: two poles do not follow the return ratio (rms log error {rms:.3f})")
    gain, pole1, pole2, *rest = np.exp(result.x)
    if pole1 > pole2:
        pole1, pole2 = pole2, pole1
    return Loop(gain, pole1, pole2, *rest), rms


@dataclass
class Section:
    """First-order section (1 + s/wz) / (1 + s/wp); a negative zero lies in the right half-plane."""
    pole_hz: float
    zero_hz: float = math.inf

    def __call__(self, frequency):
        s = 2j * np.pi * np.asarray(frequency)
        return (1 + s / (2 * np.pi * self.zero_hz)) / (1 + s / (2 * np.pi * self.pole_hz))


def fit_section(frequency, response, name, stop_hz, tolerance=0.05):
    """First-order fit of a response normalised to its low end, up to stop_hz.

    The zero is fitted through its inverse, so it may pass through infinity to either half-plane.
    """
    frequency = np.asarray(frequency)
    response = np.asarray(response) / response[0]
    inside = frequency <= stop_hz
    frequency, response = frequency[inside], response[inside]

    def section(x):
        inverse_zero = x[1] / stop_hz
        zero = math.inf if inverse_zero == 0 else 1 / inverse_zero
        return Section(stop_hz * math.exp(x[0]), zero)

    def residual(x):
        error = np.log(section(x)(frequency) / response)
        return np.concatenate([error.real, error.imag])

    with np.errstate(all="ignore"):
        result = optimize.least_squares(residual, [0.0, 0.0], xtol=1e-12, ftol=1e-12, max_nfev=2000)
    rms = math.sqrt(np.mean(result.fun ** 2))
    if not result.success or rms > tolerance:
        raise FitError(f"{name}: a first-order section does not follow the response (rms log error {rms:.3f})")
    return section(result.x)


def minus_3db_hz(frequency, response):
    """First frequency where the response falls 3 dB below its low-frequency value."""
    magnitude = np.abs(np.asarray(response)) / abs(response[0])
    below = np.nonzero(magnitude < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("response does not cross its -3 dB point inside the sweep")
    k = below[0]
    # interpolate in log frequency and dB
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = 20 * math.log10(magnitude[k - 1]), 20 * math.log10(magnitude[k])
    edge = -10 * math.log10(2)
    return math.exp(x0 + (edge - y0) * (x1 - x0) / (y1 - y0))


# the macro

@dataclass
class Floquad:
    gm_direct: float
    tail_direct: float
    gm_cross: float
    tail_cross: float
    tap: float
    differential: Loop
    common: Loop
    output_pull: Section
    pin_pull: Section
    offsets: np.ndarray = field(default_factory=lambda: np.zeros(CHANNELS))
    taps: np.ndarray = None
    noise_density: tuple = None

    def direct(self):
        return quad_matrix(self.gm_direct, self.tail_direct)

    def cross(self):
        return quad_matrix(self.gm_cross, self.tail_cross, crossed=True)

    def tap_vector(self):
        return np.full(CHANNELS, self.tap) if self.taps is None else np.asarray(self.taps)

    def gain_matrix(self):
        """Static map from pin voltages to output voltages, about the common mode.

        The differential loop nulls the drain currents' differences:
        G_D v_in + G_B (K v_in + (1 - K) v_out) has no differential part,
        and the common-mode loop puts the outputs' average on VOCM.
        """
        k = np.diag(self.tap_vector())
        direct, cross = self.direct(), self.cross()
        difference = np.eye(CHANNELS) - np.ones((CHANNELS, CHANNELS)) / CHANNELS
        average = np.ones((1, CHANNELS)) / CHANNELS
        # rows: the three differential equations, then the average
        system = np.vstack([(difference @ cross @ (np.eye(CHANNELS) - k))[:3], average])
        drive = np.vstack([-(difference @ (direct + cross @ k))[:3], np.zeros((1, CHANNELS))])
        return np.linalg.solve(system, drive)

    def dc_gain(self):
        """Gain of any output difference over its input difference, from the quads and the tap."""
        g_direct = differential_part(self.direct())
        g_cross = differential_part(self.cross())
        return -(g_direct + self.tap * g_cross) / ((1 - self.tap) * g_cross)

    def loop(self, frequency):
        """Differential return ratio: fold and output stage into their load, then the outputs' pull."""
        return self.differential(frequency) * self.output_pull(frequency)

    def loop_margin_deg(self):
        grid = np.logspace(3, 11, 8001)
        loop = self.loop(grid)
        crossing = np.nonzero(np.abs(loop) < 1)[0][0]
        return 180 + np.degrees(np.angle(loop[crossing]))

    def closed_loop(self, frequency):
        """Output difference per input difference.

        The pins pull on the drains through the direct gates' network and the taps, the
        outputs through the taps alone, and each pull has its own first-order section (the
        tap's pole, and the gate-drain capacitance's zero).
        """
        loop = self.loop(frequency)
        lead = self.pin_pull(frequency) / self.output_pull(frequency)
        return self.dc_gain() * lead * loop / (1 + loop)

    def bandwidth_hz(self):
        grid = np.logspace(5, 10, 4001)
        return minus_3db_hz(grid, self.closed_loop(grid))

    def output_offsets(self):
        """Output voltages about VOCM for the channels' input-referred offsets."""
        return self.gain_matrix() @ np.asarray(self.offsets)

    def rejection_db(self, frequency):
        """Worst output difference per volt of pin common mode, over frequency.

        The taps' ratio mismatch turns common mode into a tap difference, which the
        loop copies to the outputs while its return ratio is large.
        """
        k = self.tap_vector()
        tap_difference = (k - k.mean()) / (1 - k.mean())
        loop = self.loop(frequency)
        pairs = [abs(tap_difference[i] - tap_difference[j]) for i, j in PAIRS]
        worst = max(pairs) * np.abs(loop / (1 + loop))
        with np.errstate(divide="ignore"):
            return -20 * np.log10(worst)

    def closed_loop_polynomials(self):
        """Numerator and denominator of closed_loop in s (rad/s), highest power first.

        With T = T0 Nout / ((1 + s/w1)(1 + s/w2) Dout) and the lead Npin Dout / (Dpin Nout),
        G0 lead T / (1 + T) = G0 T0 Npin Dout / (Dpin ((1 + s/w1)(1 + s/w2) Dout + T0 Nout)).
        """
        def factor(frequency_hz):
            return np.array([0.0, 1.0]) if math.isinf(frequency_hz) else np.array([1 / (2 * np.pi * frequency_hz), 1.0])

        loop = self.differential
        poles = np.polymul(factor(loop.pole1_hz), factor(loop.pole2_hz))
        output_zero, output_pole = factor(self.output_pull.zero_hz), factor(self.output_pull.pole_hz)
        pin_zero, pin_pole = factor(self.pin_pull.zero_hz), factor(self.pin_pull.pole_hz)
        numerator = self.dc_gain() * loop.dc_gain * np.polymul(pin_zero, output_pole)
        denominator = np.polymul(pin_pole, np.polyadd(np.polymul(poles, output_pole), loop.dc_gain * output_zero))
        return np.trim_zeros(numerator, "f"), np.trim_zeros(denominator, "f")

    def respond(self, time, pins, vocm):
        """Outputs for pin waveforms (4 x N on a uniform time grid).

        The static gain matrix maps the pins, and each output then follows through the
        closed loop's transfer function, normalised to unity at dc.
        """
        numerator, denominator = self.closed_loop_polynomials()
        system = signal.lti(numerator / np.polyval(numerator, 0), denominator / np.polyval(denominator, 0))
        target = self.gain_matrix() @ (pins - pins.mean(axis=0)) + self.output_offsets()[:, None]
        outputs = np.empty_like(target)
        for channel in range(CHANNELS):
            start = target[channel, 0]
            _, response, _ = signal.lsim(system, target[channel] - start, time)
            outputs[channel] = response + start + vocm
        return outputs

def load(path, noise_density=None):
    """The model as the command bench left it in model.json."""
    data = json.loads(open(path).read())
    return Floquad(data["gm_direct"], data["tail_direct"], data["gm_cross"], data["tail_cross"],
                   data["tap"], Loop(**data["differential"]), Loop(**data["common"]),
                   Section(**data["output_pull"]), Section(**data["pin_pull"]),
                   offsets=np.array(data["offsets"]), taps=np.array(data["taps"]),
                   noise_density=noise_density)
