"""Hunvelt's output, offset calibration and noise as equations, fitted to block runs."""
import json
import math

import numpy as np

MAGNITUDES = 32
SEARCH_BITS = (16, 8, 4, 2, 1)
NOISE_BAND_HZ = (1.0, 10e3)
RESIDUAL_SPAN_C = 8.0

SCALARS = ("gain_a_mv_per_c", "gain_b_mv_per_c", "curvature_per_c", "law_scale_c",
           "ambient_mv_per_c", "comp_offset_mv")
TABLES = ("levels_mv", "half_mv", "hold_c", "noise_frequency_hz", "noise_psd_v2_per_hz")
NOTES = ("corner", "temp_c", "run", "source")


class ModelError(ValueError):
    pass


def _number(parameters, name):
    try:
        value = float(parameters[name])
    except KeyError:
        raise ModelError(f"parameter {name} is missing") from None
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {parameters[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is {value}")
    return value


def _array(parameters, name, shape=None):
    if name not in parameters:
        raise ModelError(f"parameter {name} is missing")
    try:
        values = np.array(parameters[name], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a table of numbers") from None
    if shape is not None and values.shape != shape:
        raise ModelError(f"parameter {name} has shape {values.shape}, not {shape}")
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {name} is empty or holds a value that is not finite")
    return values


def check_parameters(parameters):
    """The parameters as numbers and arrays, failing on anything missing, unknown or out of place."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameters are not a table of names")
    unknown = set(parameters) - set(SCALARS) - set(TABLES) - set(NOTES)
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(sorted(unknown))}")
    checked = {name: _number(parameters, name) for name in SCALARS}
    for name in ("gain_a_mv_per_c", "gain_b_mv_per_c", "law_scale_c"):
        if checked[name] <= 0:
            raise ModelError(f"parameter {name} is {checked[name]}, not positive")

    checked["levels_mv"] = _array(parameters, "levels_mv", (2, MAGNITUDES))
    checked["hold_c"] = _array(parameters, "hold_c", (2, MAGNITUDES))

    # sign 0 steers into da and raises the output, sign 1 lowers it
    half = _array(parameters, "half_mv", (2, MAGNITUDES))
    if np.any(half[0] <= 0) or np.any(half[1] >= 0):
        raise ModelError("half_mv: the half unit must raise the output with sign 0 and lower it with sign 1")
    checked["half_mv"] = half

    frequency = _array(parameters, "noise_frequency_hz")
    psd = _array(parameters, "noise_psd_v2_per_hz", frequency.shape)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise_frequency_hz must rise from above 0 Hz")
    if frequency[0] > NOISE_BAND_HZ[0] * (1 + 1e-9) or frequency[-1] < NOISE_BAND_HZ[1] * (1 - 1e-9):
        raise ModelError(f"the noise spectrum does not cover {NOISE_BAND_HZ[0]:g} to {NOISE_BAND_HZ[1]:g} Hz")
    if np.any(psd <= 0):
        raise ModelError("noise_psd_v2_per_hz holds a power density that is not positive")
    checked["noise_frequency_hz"] = frequency
    checked["noise_psd_v2_per_hz"] = psd

    for name in NOTES:
        if name in parameters:
            checked[name] = parameters[name]
    return checked


def load_parameters(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ModelError(f"cannot read the parameters: {error}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None


def integrated_power(frequency, psd, low, high):
    """Integral of a power density over low to high, taken as a power law between points."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ModelError(f"band {low:g} to {high:g} Hz is outside {frequency[0]:g} to {frequency[-1]:g} Hz")
    edges = np.concatenate(([low], frequency[(frequency > low) & (frequency < high)], [high]))
    density = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(psd)))
    total = 0.0
    for f1, f2, s1, s2 in zip(edges[:-1], edges[1:], density[:-1], density[1:]):
        ratio = f2 / f1
        exponent = math.log(s2 / s1) / math.log(ratio)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(ratio)
        else:
            total += s1 * f1 * (ratio ** (exponent + 1) - 1) / (exponent + 1)
    return total


def pair_input_c(output_mv, gain, scale):
    """Input in C that puts the pair's law G * U * tanh(x / U) at this output."""
    ratio = output_mv / (gain * scale)
    if abs(ratio) >= 1:
        raise ModelError(f"an output of {output_mv:.4g} mV is beyond the pair's reach")
    return scale * math.atanh(ratio)


def line_deviation_pct(x, y):
    """Worst distance from the least-squares line, as a percentage of the swing of y."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    swing = y.max() - y.min()
    if len(x) < 3 or swing <= 0:
        raise ModelError("a line needs three points and a swing")
    slope, intercept = np.polyfit(x, y, 1)
    return 100 * np.max(np.abs(y - (slope * x + intercept))) / swing


class SensorModel:
    """The sensor's output relative to vmid, in mV:

        out = G * U * tanh(x / U) - G * c(code) + A * (T - T0)
        x   = (Ga * theta(rise_a) - Gb * theta(rise_b)) / G + offset
        theta(rise) = rise + beta * rise**2
        c(code) = U * tanh((offset + h) / U) - out_h(code) / G

    G is the mean of the gains Ga and Gb to either transducer, U the input pair's
    large-signal scale in C, beta the transducers' own curvature and A the ambient
    sensitivity. The correction c of a code is what it nulls at the input. It comes
    from out_h, the output measured at that code with an input offset h planted to
    hold the output near mid, as it is in use, so the DAC's DNL and the real size of
    the half unit are in it and the output stage's compression far from mid is not.
    The SAR search runs on the model's own output, and the comparator's offset moves
    each of its decisions.
    """

    def __init__(self, parameters):
        p = check_parameters(parameters)
        self.parameters = p
        self.gain_a = p["gain_a_mv_per_c"]
        self.gain_b = p["gain_b_mv_per_c"]
        self.gain = (self.gain_a + self.gain_b) / 2
        self.curvature = p["curvature_per_c"]
        self.scale = p["law_scale_c"]
        self.ambient = p["ambient_mv_per_c"]
        self.comp_offset_mv = p["comp_offset_mv"]

        # held output of every code by sign, magnitude and half unit, and its hold
        self.levels = np.stack([p["levels_mv"], p["levels_mv"] + p["half_mv"]], axis=-1)
        self.holds = p["hold_c"]

        # untrimmed offset at the pair, from code +0 under its hold
        self.offset_c = pair_input_c(self.levels[0, 0, 0], self.gain, self.scale) - self.holds[0, 0]

        self.corrections = self.pair(self.offset_c + self.holds)[..., np.newaxis] - self.levels / self.gain
        if not (self.corrections[0, -1, 0] < self.corrections[0, 0, 0]
                and self.corrections[1, -1, 0] > self.corrections[1, 0, 0]):
            raise ModelError("code +31 must correct a negative offset and code -31 a positive one")

    def transducer(self, rise):
        return rise + self.curvature * rise ** 2

    def pair(self, x):
        return self.scale * np.tanh(x / self.scale)

    def correction_c(self, code):
        sign, magnitude, half = code
        return self.corrections[sign, magnitude, half]

    def output_mv(self, code, rise_a=0.0, rise_b=0.0, ambient_c=0.0, offset_c=None):
        offset = self.offset_c if offset_c is None else np.asarray(offset_c, dtype=float)
        x = (self.gain_a * self.transducer(rise_a) - self.gain_b * self.transducer(rise_b)) / self.gain + offset
        return self.gain * (self.pair(x) - self.correction_c(code)) + self.ambient * ambient_c

    def heated_mv(self, code, delta_t, offset_c=None):
        """Output with xqa heated for a positive difference and xqb for a negative one."""
        delta_t = np.asarray(delta_t, dtype=float)
        return self.output_mv(code, np.clip(delta_t, 0, None), np.clip(-delta_t, 0, None), offset_c=offset_c)

    def decide(self, sign, magnitude, offset_c=None):
        """The comparator: 1 when the output with the half unit off is above its trip point."""
        code = (sign, magnitude, np.zeros_like(magnitude))
        return (self.output_mv(code, offset_c=offset_c) > self.comp_offset_mv).astype(int)

    def calibrate(self, offset_c=None):
        """The SAR's search on the model's output: sign at code 0, magnitude MSB first, half unit on."""
        shape = np.shape(offset_c) if offset_c is not None else ()
        zero = np.zeros(shape, dtype=int)
        sign = self.decide(zero, zero, offset_c)
        magnitude = zero
        for bit in SEARCH_BITS:
            trial = magnitude | bit
            magnitude = np.where(self.decide(sign, trial, offset_c) == sign, trial, magnitude)
        return sign, magnitude, zero + 1

    def steps(self, code):
        """The code's correction in DAC steps, negative for sign 1."""
        sign, magnitude, half = (np.asarray(part) for part in code)
        return np.where(sign == 1, -1, 1) * (magnitude + 0.5 * half)

    def residual_c(self, offset_c=None):
        """Input-referred output after the model's own calibration."""
        code = self.calibrate(offset_c)
        return self.output_mv(code, offset_c=offset_c) / self.gain

    def residual_sweep(self, span_c=RESIDUAL_SPAN_C, points=1601):
        offsets = np.linspace(-span_c, span_c, points)
        return offsets, self.residual_c(offsets)

    def step_mv(self, code, delta_t, offset_c=None):
        return self.heated_mv(code, delta_t, offset_c) - self.heated_mv(code, 0.0, offset_c)

    def linearity_pct(self, code, span_c=3.0, points=601):
        delta_t = np.linspace(-span_c, span_c, points)
        return line_deviation_pct(delta_t, self.heated_mv(code, delta_t))

    @property
    def dac_step_c(self):
        rise = (self.corrections[0, 0, 0] - self.corrections[0, -1, 0]) / (MAGNITUDES - 1)
        fall = (self.corrections[1, -1, 0] - self.corrections[1, 0, 0]) / (MAGNITUDES - 1)
        return (rise + fall) / 2

    def dnl_steps(self):
        """Each one-step move of either sign, less one average step, in steps."""
        moves = np.abs(np.diff(self.corrections[:, :, 0], axis=1))
        return moves / self.dac_step_c - 1

    def half_steps(self):
        """The half unit's size in steps, at every magnitude of either sign."""
        return np.abs(self.corrections[:, :, 1] - self.corrections[:, :, 0]) / self.dac_step_c

    def noise_v_rms(self, band=NOISE_BAND_HZ):
        p = self.parameters
        return math.sqrt(integrated_power(p["noise_frequency_hz"], p["noise_psd_v2_per_hz"], *band))

    def noise_c_rms(self, band=NOISE_BAND_HZ):
        return 1000 * self.noise_v_rms(band) / self.gain


def fit_transducer(rises, moves_mv):
    """Slope and curvature of a transducer from its emitter moves: move = slope * (rise + beta * rise**2)."""
    rises = np.asarray(rises, dtype=float)
    moves = np.asarray(moves_mv, dtype=float)
    if len(rises) < 2 or len(np.unique(rises)) < 2 or np.any(rises == 0):
        raise ModelError("the curvature needs two heated states of different rise")
    (linear, square), *_ = np.linalg.lstsq(np.column_stack([rises, rises ** 2]), moves, rcond=None)
    if linear >= 0:
        raise ModelError(f"heating raised the emitter by {linear:.4g} mV/C")
    return linear, square / linear


def _law_outputs(points, gain_a, gain_b, scale, curvature, base):
    gain = (gain_a + gain_b) / 2
    ratio = base / (gain * scale)
    if abs(ratio) >= 1:
        return None
    offset = scale * math.atanh(ratio)
    rise_a, rise_b = points[:, 0], points[:, 1]
    theta_a = rise_a + curvature * rise_a ** 2
    theta_b = rise_b + curvature * rise_b ** 2
    x = (gain_a * theta_a - gain_b * theta_b) / gain + offset
    return gain * scale * np.tanh(x / scale)


def _gains_for(points, scale, curvature):
    """Gains for which the 1 C points land exactly on the law of this scale."""
    base, up, down = (_point(points, *rises) for rises in ((0, 0), (1, 0), (0, 1)))
    theta = 1 + curvature
    gain_a = (up - base) / theta
    gain_b = (base - down) / theta
    if gain_a <= 0 or gain_b <= 0:
        raise ModelError(f"heating gains {gain_a:.4g} and {gain_b:.4g} mV/C are not both positive")
    unit = np.array([[1.0, 0.0], [0.0, 1.0]])
    for _ in range(20):
        outputs = _law_outputs(unit, gain_a, gain_b, scale, curvature, base)
        if outputs is None:
            return None
        gain_a *= (up - base) / (outputs[0] - base)
        gain_b *= (base - down) / (base - outputs[1])
    return gain_a, gain_b


def _point(points, rise_a, rise_b):
    found = [out for a, b, out in points if a == rise_a and b == rise_b]
    if len(found) != 1:
        raise ModelError(f"{len(found)} heating points with xqa +{rise_a} C and xqb +{rise_b} C")
    return found[0]


def fit_law(points, curvature, scales=np.geomspace(2.0, 1e4, 400)):
    """Gains and pair scale from a DC sweep of heating at one code.

    points holds (rise_a, rise_b, out_mv) with the unheated state and 1 C on either
    transducer among them. The gains put the 1 C points on the law, and the scale is
    the one whose law lies nearest the other points. A scale at the top of the range
    means that the sweep shows no compression.
    """
    table = np.array(points, dtype=float)
    if table.ndim != 2 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise ModelError("heating points must be finite (rise_a, rise_b, out_mv) rows")
    base = _point(points, 0, 0)
    if len(table) < 5:
        raise ModelError("the law needs heating points beyond 1 C")

    best = None
    for scale in scales:
        gains = _gains_for(points, scale, curvature)
        if gains is None:
            continue
        outputs = _law_outputs(table[:, :2], *gains, scale, curvature, base)
        error = float(np.sum((outputs - table[:, 2]) ** 2))
        if best is None or error < best[0]:
            best = (error, scale, gains)
    if best is None:
        raise ModelError("no scale puts the unheated output within the pair's reach")
    error, scale, (gain_a, gain_b) = best
    return {"gain_a_mv_per_c": gain_a, "gain_b_mv_per_c": gain_b, "law_scale_c": float(scale),
            "law_fit_rms_mv": math.sqrt(error / len(table))}
