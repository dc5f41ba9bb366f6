"""Behavioural model bench."""

import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from photon.error_counter import transmitted, widest_free_run  # noqa: E402
from photon.stimulus import waveform  # noqa: E402

MODEL_SOURCE = os.path.join(ROOT, "model", "rx_frontend.va")
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_MODELS = [os.path.join(PDK, "libs.tech", "ngspice", "osdi", name)
              for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
TOP = os.path.join(ROOT, "cells", "rx_analog.spice")
HARNESS = [os.path.join(ROOT, "benches", name) for name in ("photodiode.spice", "receiver.spice", "static_code.spice")]
BLOCKS = [os.path.join(ROOT, "cells", "tia.spice"), os.path.join(ROOT, "cells", "slicer.spice"),
          os.path.join(ROOT, "benches", "photodiode.spice")]

# Code after calibration at zero offset, as in the ac and noise benches. A search that
# ends at code 32 reports an offset of -0.5 uA, and code 42 with the half unit then puts
# the model's threshold at 10 uA.
CAL_CODE = 42
CAL_HALF = 1
CAL_OFFSET_A = -0.5e-6
DAC_STEP_A = 1e-6
# The threshold error row's limit, which bounds every corner's worst calibrated error
THRESHOLD_ERROR_A = 1.5e-6

REFERENCE_HZ = 10e6
ADMITTANCE_HZ = 100e6
NOISE_BAND_HZ = 1e9
COMPRESSION_TOP_A = 200e-6
LIMITER_SWEEP_A = (-100e-6, 100e-6)
POLE_FIT_SPAN = 2.0
MOST_POLES = 5

RATE_GBPS = 1.25
AMPLITUDE_A = 20e-6
ORDER = 15
LEAD_BITS = 8
SAMPLES_PER_BIT = 32
# The noise source holds each draw for 100 ps, so that its density falls by only 3%
# at the top of the 1 GHz noise band. Shorter steps add time points and CPU time.
NOISE_STEPS_PER_BIT = 8
# Largest time step, kept off the noise source's grid. ngspice draws a new trrandom value
# only on a time point within 3 ulps of its breakpoint, while the time step takes a point
# merely close to a breakpoint as that breakpoint, and the source then stops drawing for the
# rest of the run. check_noise catches a source that stopped.
MAX_STEP_S = 23e-12
START_S = 2e-9
DELAY_BITS = 2
SIGNS = (("high", 1), ("low", -1))


class MeasurementError(Exception):
    """A record is missing or garbled, or a fit does not converge."""


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# Records

def read_table(path, names, samples=None):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the header words after the scale, a complex vector's name twice. With
    samples given, the record must hold at least that many rows and the rest is dropped,
    because ngspice can write the stop time of an interpolated transient twice.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"no record at {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty record")
    header = lines[0].split()
    if header[1:] != list(names):
        raise MeasurementError(f"{path}: header {' '.join(header)} does not name {' '.join(names)}")

    if samples is not None:
        if len(lines) - 1 < samples:
            raise MeasurementError(f"{path}: {len(lines) - 1} rows, expected {samples}")
        lines = lines[:samples + 1]

    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: expected {len(header)} fields, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value is not finite")
        if columns[0] and values[0] <= columns[0][-1]:
            raise MeasurementError(f"{path}:{number}: the scale does not increase")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 3:
        raise MeasurementError(f"{path}: fewer than three rows")
    return columns


def read_results(log, names):
    """The result_NAME = value lines that a deck echoed."""
    values = {key: float(value) for key, value in re.findall(r"^result_(\w+) = ([-+0-9.eE]+)\s*$", log, re.M)}
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return values


# Small-signal response

def bandwidth(freqs, magnitudes, reference_hz=REFERENCE_HZ):
    """Frequency where the magnitude first falls 3 dB below its value at the reference."""
    if not freqs[0] <= reference_hz <= freqs[-1]:
        raise MeasurementError("the reference frequency is outside the sweep")
    reference = interpolate_log(freqs, magnitudes, reference_hz)
    corner = reference / math.sqrt(2)
    for index in range(1, len(freqs)):
        if freqs[index] <= reference_hz:
            continue
        above, below = magnitudes[index - 1], magnitudes[index]
        if above >= corner > below:
            share = (above - corner) / (above - below)
            return math.exp(math.log(freqs[index - 1]) + share * math.log(freqs[index] / freqs[index - 1]))
    raise MeasurementError("the response does not fall 3 dB within the sweep")


def interpolate_log(freqs, values, freq):
    for index in range(1, len(freqs)):
        if freqs[index] >= freq:
            share = math.log(freq / freqs[index - 1]) / math.log(freqs[index] / freqs[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasurementError(f"{freq:g} Hz is outside the sweep")


# TIA stage

@dataclass
class Stage:
    """Small-signal elements of the shunt-feedback stage, devices only."""
    transconductance: float
    output_conductance: float
    feedback_conductance: float
    input_capacitance: float
    feedback_capacitance: float
    output_capacitance: float


def stage_from_admittances(y11, y12, y21, y22, freq):
    """Stage elements from the TIA's two-port admittances at one frequency.

    With y11 = gf + s (Cin + Cf), y12 = -(gf + s Cf), y21 = gm - gf - s Cf and
    y22 = go + gf + s (Co + Cf), read with the input and output held at the dark level.
    """
    omega = 2 * math.pi * freq
    feedback_conductance = -y12.real
    feedback_capacitance = -y12.imag / omega
    stage = Stage(transconductance=y21.real + feedback_conductance,
                  output_conductance=y22.real - feedback_conductance,
                  feedback_conductance=feedback_conductance,
                  input_capacitance=y11.imag / omega - feedback_capacitance,
                  feedback_capacitance=feedback_capacitance,
                  output_capacitance=y22.imag / omega - feedback_capacitance)
    if not feedback_conductance > 0 or not feedback_capacitance > 0:
        raise MeasurementError("the TIA's feedback admittance is not a conductance and a capacitance")
    if not stage.transconductance > feedback_conductance:
        raise MeasurementError("the TIA's inverter has no gain over its feedback")
    if not stage.output_conductance > 0 or not stage.input_capacitance > 0 or not stage.output_capacitance > 0:
        raise MeasurementError("the TIA's input or output admittance is not passive")
    if abs(y11.real / feedback_conductance - 1) > 0.05:
        raise MeasurementError("the TIA's input conductance differs from its feedback conductance")
    return stage


def dc_transimpedance(stage):
    """Swing of tia_out per ampere of photocurrent at DC, from the stage's equations."""
    gm, go, gf = stage.transconductance, stage.output_conductance, stage.feedback_conductance
    return (gm - gf) / (gf * (gm + go))


def closed_loop(stage, freq, input_load=0.0, output_load=0.0):
    """tia_out over the photocurrent at one frequency, with loads added on pd and tia_out."""
    s = 2j * math.pi * freq
    y11 = stage.feedback_conductance + s * (stage.input_capacitance + input_load + stage.feedback_capacitance)
    y12 = -(stage.feedback_conductance + s * stage.feedback_capacitance)
    y21 = stage.transconductance - stage.feedback_conductance - s * stage.feedback_capacitance
    y22 = (stage.output_conductance + stage.feedback_conductance
           + s * (stage.output_capacitance + output_load + stage.feedback_capacitance))
    return -y21 / (y11 * y22 - y12 * y21)


# Wiring

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with an optional scale suffix, in SI units."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise MeasurementError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def core_body(netlist_text):
    """Lines of the rx_core subcircuit."""
    core = re.search(r"^\.subckt\s+rx_core\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not core:
        raise MeasurementError("rx_core is not in the netlist")
    return core.group(1)


@dataclass
class Wiring:
    pd: float
    tia_out: float
    across: float
    capacitors: int


def wiring_capacitance(body):
    """Wiring capacitance of rx_core on pd and tia_out (F).

    pd and tia_out hold every capacitor to a net other than each other, which the model
    takes to ground, and across holds those between the two, which add to the feedback.
    """
    wiring = Wiring(pd=0.0, tia_out=0.0, across=0.0, capacitors=0)
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) != 4:
            raise MeasurementError(f"cannot read the capacitor line {line.strip()!r}")
        nets = {words[1].lower(), words[2].lower()}
        value = spice_number(words[3])
        wiring.capacitors += 1
        if nets == {"pd", "tia_out"}:
            wiring.across += value
        elif "pd" in nets:
            wiring.pd += value
        elif "tia_out" in nets:
            wiring.tia_out += value
    return wiring


def top_parameter(text, name):
    """Value of one .param of the top cell."""
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise MeasurementError(f"no .param {name} in the top cell")
    return spice_number(match.group(1))


# Compression

def compress(current, knee, share):
    """Photocurrent that drives the linear stage, as the model computes it."""
    return knee * math.tanh((1 - share) * current / knee) + share * current


@dataclass
class CompressionFit:
    knee_a: float
    share: float
    rms_v: float


def fit_compression(currents, swings, zt):
    """Knee current and linear share of the swing of tia_out, with the small-signal zt held."""
    if len(currents) < 10 or currents[0] != 0 or swings[0] != 0:
        raise MeasurementError("the compression sweep must start at zero and hold ten points or more")

    def residuals(params):
        knee, share = math.exp(params[0]), 1 / (1 + math.exp(-params[1]))
        return [zt * compress(current, knee, share) - swing for current, swing in zip(currents, swings)]

    params, cost = least_squares(residuals, [math.log(30e-6), 0.0])
    rms = math.sqrt(cost / len(currents))
    if rms > 0.02 * max(abs(swing) for swing in swings):
        raise MeasurementError(f"the compression misses the sweep by {1000 * rms:.1f} mV rms")
    return CompressionFit(knee_a=math.exp(params[0]), share=1 / (1 + math.exp(-params[1])), rms_v=rms)


# Limiting post-amplifier

def pole_response(freq, gain, poles):
    """gain / ((1 + s / p1) (1 + s / p2) ...) at one frequency, poles in Hz."""
    response = complex(gain)
    for pole in poles:
        response /= 1 + 1j * freq / pole
    return response


@dataclass
class PoleFit:
    gain: float
    poles: list
    rms: float


def fit_poles(freqs, response, reference_hz=REFERENCE_HZ, span=POLE_FIT_SPAN, most=MOST_POLES, tolerance=0.03):
    """Fewest real poles that follow a response up to span times its bandwidth.

    The residual is the complex logarithm of the measured over the fitted response, so its
    real part is in nepers and its imaginary part in radians. A response whose gain at the
    reference is not positive fails.
    """
    reference = complex(interpolate_log(freqs, [value.real for value in response], reference_hz),
                        interpolate_log(freqs, [value.imag for value in response], reference_hz))
    if not reference.real > 0 or abs(reference.imag) > 0.1 * reference.real:
        raise MeasurementError("the response's gain at the reference is not positive")
    gain = abs(reference)
    corner = bandwidth(freqs, [abs(value) for value in response], reference_hz)
    points = [(freq, value) for freq, value in zip(freqs, response) if reference_hz <= freq <= span * corner]
    if len(points) < 10:
        raise MeasurementError("too few points below the fit's top frequency")

    def residuals(params):
        if not all(-700 < param < 700 for param in params):
            return [math.inf] * (2 * len(points))
        values = []
        for freq, value in points:
            ratio = cmath.log(value / pole_response(freq, gain, [math.exp(param) for param in params]))
            values += [ratio.real, ratio.imag]
        return values

    best = None
    for count in range(1, most + 1):
        # Start n poles spread about the frequency at which n equal poles give the bandwidth
        equal = corner / math.sqrt(2 ** (1 / count) - 1)
        start = [math.log(equal * 1.5 ** (index - (count - 1) / 2)) for index in range(count)]
        try:
            params, cost = least_squares(residuals, start)
        except MeasurementError:
            continue
        rms = math.sqrt(cost / (2 * len(points)))
        best = PoleFit(gain=gain, poles=sorted(math.exp(param) for param in params), rms=rms)
        if rms <= tolerance:
            return best
    worst = f"{best.rms:.3f}" if best else "no fit"
    raise MeasurementError(f"{most} real poles do not follow the response ({worst} rms)")


@dataclass
class LimiterFit:
    high_v: float
    low_v: float
    offset_v: float
    rms_v: float


def limit(vin, gain, high, low, offset):
    """Gain into a tanh that limits at high above its offset and at low below it."""
    amplified = gain * (vin - offset)
    level = high if amplified > 0 else low
    return level * math.tanh(amplified / level)


def fit_limiter(inputs, outputs, gain, reach=1.5):
    """Limit levels on each side and input offset of a tanh with its small-signal gain held.

    The sweep must drive the tanh to reach times its level's worth of input on each side,
    or the level is not determined.
    """
    if len(inputs) < 20:
        raise MeasurementError("the limiter sweep holds fewer than twenty points")
    high, low = max(outputs), -min(outputs)
    if not high > 0 or not low > 0:
        raise MeasurementError("the limiter sweep does not cross zero")

    def residuals(params):
        high, low, offset = math.exp(params[0]), math.exp(params[1]), params[2]
        return [limit(vin, gain, high, low, offset) - out for vin, out in zip(inputs, outputs)]

    params, cost = least_squares(residuals, [math.log(high), math.log(low), 0.0])
    fit = LimiterFit(high_v=math.exp(params[0]), low_v=math.exp(params[1]), offset_v=params[2],
                     rms_v=math.sqrt(cost / len(inputs)))
    if fit.rms_v > 0.03 * max(fit.high_v, fit.low_v):
        raise MeasurementError(f"the tanh misses the limiter sweep by {1000 * fit.rms_v:.1f} mV rms")
    if (gain * (max(inputs) - fit.offset_v) < reach * fit.high_v
            or gain * (fit.offset_v - min(inputs)) < reach * fit.low_v):
        raise MeasurementError("the limiter sweep does not reach the limit on both sides")
    return fit


def least_squares(residuals, start, iterations=200, tolerance=1e-6):
    """Levenberg-Marquardt on a few parameters.

    It has converged when the residuals stand orthogonal to every column of the Jacobian
    (cosine below tolerance) or have all but vanished, and raises MeasurementError when
    it stalls elsewhere or runs out of iterations.
    """
    params = list(start)
    values = residuals(params)
    cost = start_cost = sum(value * value for value in values)
    damping = 1e-3
    for _ in range(iterations):
        # Take a forward-difference Jacobian
        jacobian = []
        for index in range(len(params)):
            step = 1e-7 * max(1.0, abs(params[index]))
            moved = list(params)
            moved[index] += step
            jacobian.append([(new - old) / step for new, old in zip(residuals(moved), values)])
        if not all(math.isfinite(value) for row in jacobian for value in row):
            raise MeasurementError("the fit's residuals are not finite near its parameters")
        normal = [[sum(a * b for a, b in zip(row, column)) for column in jacobian] for row in jacobian]
        gradient = [sum(a * b for a, b in zip(row, values)) for row in jacobian]
        cosine = max(abs(gradient[i]) / math.sqrt(normal[i][i] * cost) if normal[i][i] * cost > 0 else 0.0
                     for i in range(len(params)))
        if cosine <= tolerance or cost <= 1e-20 * start_cost:
            return params, cost

        # Try a damped step, and raise the damping until one lowers the cost
        while True:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(len(params))]
                      for i in range(len(params))]
            step = solve(damped, [-value for value in gradient])
            trial = [param + delta for param, delta in zip(params, step)]
            trial_values = residuals(trial)
            trial_cost = sum(value * value for value in trial_values)
            if math.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                # No step helps: a minimum only if the gradient is nearly flat
                if cosine <= 1e3 * tolerance:
                    return params, cost
                raise MeasurementError("the fit stalled away from a minimum")
        damping = max(damping / 10, 1e-12)
        params, values, cost = trial, trial_values, trial_cost
    raise MeasurementError(f"the fit did not converge in {iterations} iterations")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasurementError("the fit's normal equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


# Noise

def input_noise(freqs, output_density, pair_gain, zt_ohm, band_hz=NOISE_BAND_HZ):
    """Input-referred rms current: the pair's output noise referred to the slicer input, integrated
    to the band's top by the trapezoid rule and divided by the midband transimpedance."""
    if freqs[-1] < band_hz * (1 - 1e-9):
        raise MeasurementError("the noise sweep stops below the band")
    if min(pair_gain) <= 0 or zt_ohm <= 0:
        raise MeasurementError("a gain is not positive")
    density = [(noise / gain) ** 2 for noise, gain in zip(output_density, pair_gain)]
    power = 0.0
    for index in range(1, len(freqs)):
        if freqs[index] > band_hz * (1 + 1e-9):
            break
        power += 0.5 * (density[index] + density[index - 1]) * (freqs[index] - freqs[index - 1])
    return math.sqrt(power) / zt_ohm


def noise_sigma(in_rms, band_hz, step_s):
    """Standard deviation of a source that draws a new value every step_s and holds it, whose
    density at low frequency (2 sigma^2 step_s, one-sided) carries in_rms over the band."""
    if in_rms < 0 or band_hz <= 0 or step_s <= 0:
        raise MeasurementError("noise sizing needs a positive band and step")
    return in_rms / math.sqrt(2 * band_hz * step_s)


def check_noise(samples, sigma, parts=10, tolerance=0.15):
    """Fail unless the noise source keeps its rms within tolerance of sigma in every part of the record."""
    size = len(samples) // parts
    if size < 100:
        raise MeasurementError("the noise record is too short to check")
    for part in range(parts):
        chunk = samples[part * size:(part + 1) * size]
        mean = sum(chunk) / size
        rms = math.sqrt(sum((value - mean) ** 2 for value in chunk) / size)
        if abs(rms / sigma - 1) > tolerance:
            raise MeasurementError(f"the noise source's rms is {rms * 1e6:.3f} uA in part {part + 1} of "
                                   f"{parts}, against {sigma * 1e6:.3f} uA")


# Converter

def peak_slope(inputs, outputs):
    """Largest slope of a swept transfer curve."""
    slopes = [(outputs[k] - outputs[k - 1]) / (inputs[k] - inputs[k - 1])
              for k in range(1, len(inputs)) if inputs[k] != inputs[k - 1]]
    if not slopes:
        raise MeasurementError("the converter sweep has no span")
    return max(slopes)


def edge_pole(transition_s):
    """Pole of a first-order output whose 10 to 90% edge after a hard step takes transition_s."""
    if transition_s <= 0:
        raise MeasurementError("the converter's edge time is not positive")
    return math.log(9) / (2 * math.pi * transition_s)


# Eye

@dataclass
class Eye:
    percent: float
    phase: int
    opening: float
    swing: float
    above: float
    below: float


def check_span(values, bits, first, samples_per_bit, phases):
    last = first + (len(bits) - 1) * samples_per_bit + phases - 1
    if first < 0 or last >= len(values):
        raise MeasurementError(f"the record holds {len(values)} samples and needs {last + 1}")


def eye_about_threshold(values, bits, *, first, samples_per_bit, phases, threshold=0.0):
    """Vertical opening about the threshold at the best of `phases` sampling phases.

    Bit k is sampled at values[first + k * samples_per_bit + phase]. above is the lowest one
    less the threshold, below the threshold less the highest zero, and the opening twice the
    smaller of the two, in percent of the mean swing. A threshold outside the eye gives a
    negative opening. Phases whose mean swing is not positive are skipped, so an inverted
    record has no eye and fails.
    """
    check_span(values, bits, first, samples_per_bit, phases)
    if not 0 < sum(bits) < len(bits):
        raise MeasurementError("the bits hold one level only")
    best = None
    for phase in range(phases):
        ones, zeros = [], []
        for index, bit in enumerate(bits):
            (ones if bit else zeros).append(values[first + index * samples_per_bit + phase])
        swing = sum(ones) / len(ones) - sum(zeros) / len(zeros)
        if swing <= 0:
            continue
        above, below = min(ones) - threshold, threshold - max(zeros)
        opening = 2 * min(above, below)
        eye = Eye(percent=100 * opening / swing, phase=phase, opening=opening, swing=swing, above=above, below=below)
        if best is None or eye.percent > best.percent:
            best = eye
    if best is None:
        raise MeasurementError("no sampling phase has a positive swing")
    return best


@dataclass
class Errors:
    count: int
    phase: int
    window: int


def count_errors(values, bits, *, first, samples_per_bit, phases, threshold):
    """Errors at the centre of the widest error-free run of sampling phases, as the error
    counter takes them, or the fewest errors where no phase is free."""
    check_span(values, bits, first, samples_per_bit, phases)
    counts = []
    for phase in range(phases):
        counts.append(sum(int(values[first + index * samples_per_bit + phase] > threshold) != bit
                          for index, bit in enumerate(bits)))

    best_start, best_length = widest_free_run(counts)
    if best_start is not None:
        return Errors(count=0, phase=best_start + (best_length - 1) // 2, window=best_length)
    fewest = min(counts)
    return Errors(count=fewest, phase=counts.index(fewest), window=0)


# Transistor decks

def slicer_nodes(netlist_text):
    """Simulator names of the slicer's inner nodes, flat (extracted) or hierarchical."""
    body = core_body(netlist_text.lower())
    names = ("n1p", "n1m", "limp", "limm")
    if all(re.search(rf"\bxslicer_{name}\b", body) for name in names):
        return {name: f"xrx.xcore.xslicer_{name}" for name in names}
    slicer = re.search(r"^\.subckt\s+slicer\b(.*?)^\.ends", netlist_text.lower(), re.M | re.S)
    if re.search(r"^xslicer\s.*\bslicer\s*$", body, re.M) and slicer:
        missing = [name for name in names if not re.search(rf"\b{name}\b", slicer.group(1))]
        if missing:
            raise MeasurementError(f"the slicer has no node {', '.join(missing)}")
        return {name: f"xrx.xcore.xslicer.{name}" for name in names}
    raise MeasurementError("the slicer's nodes are neither flat nor inside an xslicer instance in rx_core")


def is_flat(nodes):
    return nodes["limp"].startswith("xrx.xcore.xslicer_")


TRANSISTOR_RESULTS = ("dark_v", "replica_v", "pd_v", "vg_v", "ntail_v", "balance_a", "limiter_balance_a",
                      "trip_a", "pair_offset_mv", "zt_low", "rise", "fall")


def transistor_deck(header, netlist, nodes, vddd):
    includes = "\n".join(f".include {name}" for name in [header, STDCELLS, netlist, TOP] + HARNESS)
    bit_s = 1e-9 / RATE_GBPS
    sweep_start, sweep_stop = LIMITER_SWEEP_A
    return f"""* Receiver transistors for the behavioural model
{includes}
.param cal_code={CAL_CODE} cal_half={CAL_HALF}
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}
iphoto vdda pd dc 0 ac 1
* 0 to 20 uA pulse with 100 ps edges for the slicer's edges, zero in the other analyses
ipulse vdda pd pwl(0 0 1n 0 1.1n {AMPLITUDE_A} {1.1e-9 + 4 * bit_s:.4e} {AMPLITUDE_A} {1.2e-9 + 4 * bit_s:.4e} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let mid = {vddd / 2}

* Find the dark operating point and the bias of the blocks
op
echo "result_dark_v = $&v(xrx.xcore.tia_out)"
echo "result_replica_v = $&v(xrx.xcore.rep_out)"
echo "result_pd_v = $&v(pd)"
echo "result_vg_v = $&v(xrx.vg)"
echo "result_ntail_v = $&v(xrx.ntail)"

* Sweep the transimpedance to the slicer input
ac dec 50 1meg 10g
let zt = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
wrdata transimpedance.txt zt

* Sweep the photocurrent up to {COMPRESSION_TOP_A * 1e6:g} uA
dc iphoto 0 {COMPRESSION_TOP_A} 2u
let tia_out = v(xrx.xcore.tia_out)
wrdata compression.txt tia_out

* Drive the post-amplifier into its limits on both sides
dc iphoto {sweep_start} {sweep_stop} 0.5u
let vin = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let limiter = v({nodes["limp"]}) - v({nodes["limm"]})
wrdata limiter.txt vin limiter

* Find the balance of the first pair and the post-amplifier, and the trip of the slicer
dc iphoto 0 25u 0.05u
let pair_out = v({nodes["n1p"]}) - v({nodes["n1m"]})
let limiter = v({nodes["limp"]}) - v({nodes["limm"]})
meas dc balance_a when pair_out=0 cross=1
meas dc limiter_balance_a when limiter=0 cross=1
meas dc coarse_trip when v(cmp)=mid cross=1
echo "result_balance_a = $&balance_a"
echo "result_limiter_balance_a = $&limiter_balance_a"
set balance = "$&balance_a"
set limiter_balance = "$&limiter_balance_a"
let sweep_start = coarse_trip - 0.15u
let sweep_stop = coarse_trip + 0.15u
dc iphoto $&sweep_start $&sweep_stop 0.001u
let vin = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let limiter = v({nodes["limp"]}) - v({nodes["limm"]})
let cmp = v(cmp)
wrdata slicer.txt vin limiter cmp
meas dc trip_a when cmp=mid cross=1
echo "result_trip_a = $&trip_a"

* Take the noise at the first pair's output, with the pair balanced
alter iphoto dc = $balance
op
let pair_offset_mv = 1000*abs(v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out))
echo "result_pair_offset_mv = $&pair_offset_mv"
noise v({nodes["n1p"]}, {nodes["n1m"]}) iphoto dec 40 1meg {NOISE_BAND_HZ}
setplot previous
let density = onoise_spectrum
wrdata noise.txt density
ac dec 40 1meg {NOISE_BAND_HZ}
let slicer_input = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let pair_gain = abs((v({nodes["n1p"]}) - v({nodes["n1m"]}))/slicer_input)
let transimpedance = abs(slicer_input)
wrdata pair_gain.txt pair_gain
meas ac zt_low find transimpedance at={REFERENCE_HZ}
echo "result_zt_low = $&zt_low"

* Sweep the post-amplifier's response at its own balance
alter iphoto dc = $limiter_balance
op
ac dec 40 1meg 30g
let limiter_gain = (v({nodes["limp"]}) - v({nodes["limm"]}))/(v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out))
wrdata limiter_ac.txt limiter_gain

* Time the slicer's output edges, 10 to 90% of vddd
alter iphoto dc = 0
tran 2p 6n
meas tran low_rise when v(cmp)={0.1 * vddd} rise=1
meas tran high_rise when v(cmp)={0.9 * vddd} rise=1
meas tran high_fall when v(cmp)={0.9 * vddd} fall=1
meas tran low_fall when v(cmp)={0.1 * vddd} fall=1
let rise = high_rise - low_rise
let fall = low_fall - high_fall
echo "result_rise = $&rise"
echo "result_fall = $&fall"
.endc
.end
"""


BLOCK_RESULTS = ("rf_conductance", "mf_conductance", "y11_real", "y11_imag", "y21_real", "y21_imag",
                 "y12_real", "y12_imag", "y22_real", "y22_imag", "diode_imag", "slicer_imag")


def block_deck(header, bias):
    """The TIA and slicer cells and the photodiode, each held at the receiver's dark operating point."""
    includes = "\n".join(f".include {name}" for name in [header] + BLOCKS)
    return f"""* TIA, slicer input and photodiode for the behavioural model
{includes}
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vddd}}
vvg vg 0 {bias["vg_v"]:.7g}
vntail ntail 0 {bias["ntail_v"]:.7g}

* TIA with its input and output held at the dark level
vstage_in stage_in 0 dc {bias["dark_v"]:.7g} ac 1
vstage_out stage_out 0 dc {bias["dark_v"]:.7g} ac 0
xtia stage_in stage_out vg vdda 0 tia

* Photodiode at its bias
vdiode diode 0 dc {bias["pd_v"]:.7g} ac 1
xpd diode vdda photodiode

* Slicer with inp at the replica's dark level
vslicer_inp slicer_inp 0 {bias["replica_v"]:.7g}
vslicer_inn slicer_inn 0 dc {bias["dark_v"]:.7g} ac 1
xslicer slicer_inp slicer_inn slicer_out ntail vdda vddd 0 slicer

.control
set num_threads=1
save all @n.xtia.xmf.nsg13_lv_nmos[gds] @n.xtia.xrf.nr1[r_ac]

* Read Mf and Rf at the operating point
op
let mf_conductance = @n.xtia.xmf.nsg13_lv_nmos[gds]
let rf_conductance = 1/@n.xtia.xrf.nr1[r_ac]
echo "result_mf_conductance = $&mf_conductance"
echo "result_rf_conductance = $&rf_conductance"

* Drive the TIA's input, the photodiode and the slicer input
ac lin 1 {ADMITTANCE_HZ} {ADMITTANCE_HZ}
let y11 = -i(vstage_in)
let y21 = -i(vstage_out)
let diode = -i(vdiode)
let slicer = -i(vslicer_inn)
let y11_real = real(y11)
let y11_imag = imag(y11)
let y21_real = real(y21)
let y21_imag = imag(y21)
let diode_imag = imag(diode)
let slicer_imag = imag(slicer)
echo "result_y11_real = $&y11_real"
echo "result_y11_imag = $&y11_imag"
echo "result_y21_real = $&y21_real"
echo "result_y21_imag = $&y21_imag"
echo "result_diode_imag = $&diode_imag"
echo "result_slicer_imag = $&slicer_imag"

* Drive the TIA's output
alter vstage_in ac = 0
alter vdiode ac = 0
alter vslicer_inn ac = 0
alter vstage_out ac = 1
ac lin 1 {ADMITTANCE_HZ} {ADMITTANCE_HZ}
let y12 = -i(vstage_in)
let y22 = -i(vstage_out)
let y12_real = real(y12)
let y12_imag = imag(y12)
let y22_real = real(y22)
let y22_imag = imag(y22)
echo "result_y12_real = $&y12_real"
echo "result_y12_imag = $&y12_imag"
echo "result_y22_real = $&y22_real"
echo "result_y22_imag = $&y22_imag"
.endc
.end
"""


def simulate(directory, name, text):
    """Run one deck in its folder and return its log; any error or failed measure fails the bench."""
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"model: running {name}")
    run = subprocess.run(["ngspice", "-b", deck], cwd=directory, capture_output=True, text=True, check=False)
    log = run.stdout + run.stderr
    with open(os.path.join(directory, f"{name}.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^\s*Error|error:|failed|aborted", log, re.M | re.I):
        raise MeasurementError(f"simulation of {name} failed, see {name}.log")
    return log



# Model decks

def model_card(name, params):
    return f".model {name} rx_frontend\n" + "\n".join(f"+ {key}={value:.6g}" for key, value in params.items())


def model_ac_deck(osdi, params, vddd):
    return f"""* Behavioural model, small signal
.param vddd={vddd}
vvddd vddd 0 {{vddd}}
iphoto 0 pd dc 0 ac 1
nfront pd tia_out rep_out out vddd 0 rxfe
{model_card("rxfe", params)}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 10g
let zt = v(rep_out) - v(tia_out)
wrdata model_transimpedance.txt zt
.endc
.end
"""


def model_prbs_deck(osdi, params, vddd, stimulus, sigma, seed, stop_s):
    step_s = 1e-9 / RATE_GBPS / SAMPLES_PER_BIT
    noise_step_s = 1e-9 / RATE_GBPS / NOISE_STEPS_PER_BIT
    instances, copies, cards = [], [], []
    for sign_name, sign in SIGNS:
        instances.append(f"n{sign_name} pd_{sign_name} tia_out_{sign_name} rep_out_{sign_name} out_{sign_name} "
                         f"vddd 0 rxfe_{sign_name}")
        copies.append(f"glight_{sign_name} 0 pd_{sign_name} light 0 1\n"
                      f"gnoise_{sign_name} 0 pd_{sign_name} noise 0 1")
        cards.append(model_card(f"rxfe_{sign_name}",
                                dict(params, offset=params["offset"] + sign * THRESHOLD_ERROR_A)))
    saves = " ".join(f"v(tia_out_{name}) v(rep_out_{name}) v(out_{name})" for name, _ in SIGNS)
    lets = "\n".join(f"let vin_{name} = v(rep_out_{name}) - v(tia_out_{name})\nlet out_{name} = v(out_{name})"
                     for name, _ in SIGNS)
    columns = " ".join(f"vin_{name} out_{name}" for name, _ in SIGNS)
    newline = "\n"
    return f"""* Behavioural model, PRBS{ORDER} with input-referred noise, threshold high and low
.param vddd={vddd}
.option seed={seed} interp
vvddd vddd 0 {{vddd}}
{newline.join(instances)}
{newline.join(cards)}

* A PWL source of the whole period made the run time grow with the square of its
* length, so the record comes from a filesource. Its value and the noise, in amperes
* as volts, are copied into both receivers so that they see the same draws.
astim %vd([light 0]) stimulus
.model stimulus filesource (file="{stimulus}" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
vnoise noise 0 trrandom(2 {noise_step_s:.9e} 0 {sigma:.6e} 0)
{newline.join(copies)}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves} v(noise)
tran {step_s:.9e} {stop_s:.9e} 0 {MAX_STEP_S:.9e}
{lets}
let noise = v(noise)
wrdata record.txt {columns} noise
.endc
.end
"""


def write_stimulus(path, bits):
    bit_s = 1e-9 / RATE_GBPS
    corners = waveform(bits, bit_s=bit_s, start_s=START_S, amplitude_a=AMPLITUDE_A)
    lines = [f"# Generated by benches/model.py: PRBS{ORDER}, {RATE_GBPS} Gb/s, {AMPLITUDE_A * 1e6:g} uA p-p, "
             f"{LEAD_BITS} lead-in bits and one period from {START_S * 1e9:g} ns"]
    lines += [f"{time:.9e} {current:.6e}" for time, current in corners]
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def compile_model(directory):
    osdi = os.path.join(directory, "rx_frontend.osdi")
    print("model: compiling the model with openvaf")
    run = subprocess.run(["openvaf", MODEL_SOURCE, "-o", osdi], cwd=directory, capture_output=True, text=True,
                         check=False)
    with open(os.path.join(directory, "openvaf.log"), "w", encoding="utf-8") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.isfile(osdi):
        raise MeasurementError("openvaf did not compile the model, see openvaf.log")
    return osdi


def write_eye_density(path, values, step_s, bins=120):
    """Counts of the slicer input over two unit intervals and a grid of levels."""
    span = 2 * SAMPLES_PER_BIT
    low, high = min(values), max(values)
    if not high > low:
        raise MeasurementError("the record has no swing to draw an eye from")
    width = (high - low) / bins
    counts = [[0] * bins for _ in range(span)]
    for index, value in enumerate(values):
        counts[index % span][min(bins - 1, int((value - low) / width))] += 1
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time_s level_v count\n")
        for phase in range(span):
            for level in range(bins):
                handle.write(f"{phase * step_s:.6e} {low + (level + 0.5) * width:.6e} {counts[phase][level]}\n")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        directory = os.environ["SIGNOFF_DIR"]
        vddd = float(os.environ["SIGNOFF_VDDD"])
    except KeyError as missing:
        fail(f"{missing} is not set")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    try:
        # Load the kit's device models, as signoff does for plain decks
        with open(os.path.join(directory, ".spiceinit"), "w", encoding="utf-8") as handle:
            handle.write("set ng_nomodcheck\nset num_threads=1\n")
            handle.writelines(f"osdi {model}\n" for model in KIT_MODELS)

        # Simulate the receiver's transistors
        with open(netlist, encoding="utf-8") as handle:
            netlist_text = handle.read()
        nodes = slicer_nodes(netlist_text)
        log = simulate(directory, "transistors", transistor_deck(header, netlist, nodes, vddd))
        results = read_results(log, TRANSISTOR_RESULTS)
        if results["pair_offset_mv"] > 1:
            raise MeasurementError(f"the first pair is {results['pair_offset_mv']:.3f} mV from balance")
        freqs, real, imag = read_table(os.path.join(directory, "transimpedance.txt"), ["zt", "zt"])
        bw_transistors = bandwidth(freqs, [abs(complex(a, b)) for a, b in zip(real, imag)])

        # Simulate the TIA, the photodiode and the slicer input at the dark operating point.
        # The blocks are the cells' schematics, and the wiring comes from the netlist.
        log = simulate(directory, "blocks", block_deck(header, results))
        blocks = read_results(log, BLOCK_RESULTS)
        omega = 2 * math.pi * ADMITTANCE_HZ
        stage = stage_from_admittances(complex(blocks["y11_real"], blocks["y11_imag"]),
                                       complex(blocks["y12_real"], blocks["y12_imag"]),
                                       complex(blocks["y21_real"], blocks["y21_imag"]),
                                       complex(blocks["y22_real"], blocks["y22_imag"]), ADMITTANCE_HZ)
        probed = blocks["rf_conductance"] + blocks["mf_conductance"]
        if abs(probed / stage.feedback_conductance - 1) > 0.05:
            raise MeasurementError(f"Rf and Mf give {probed * 1e6:.1f} uS against {stage.feedback_conductance * 1e6:.1f}"
                                   " uS from the TIA's admittances")
        diode = blocks["diode_imag"] / omega
        slicer_load = blocks["slicer_imag"] / omega
        if not diode > 0 or not slicer_load > 0:
            raise MeasurementError("the photodiode or the slicer input is not capacitive")
        wiring = wiring_capacitance(core_body(netlist_text))
        if is_flat(nodes) and (wiring.pd <= 0 or wiring.tia_out <= 0):
            raise MeasurementError("the extracted core has no wiring capacitance on pd or tia_out")
        with open(TOP, encoding="utf-8") as handle:
            top_pd = top_parameter(handle.read(), "wire_pd")
        params = {
            "transconductance": stage.transconductance,
            "output_conductance": stage.output_conductance,
            "feedback_conductance": stage.feedback_conductance,
            "input_capacitance": stage.input_capacitance + diode + top_pd + wiring.pd,
            "feedback_capacitance": stage.feedback_capacitance + wiring.across,
            "output_capacitance": stage.output_capacitance + slicer_load + wiring.tia_out,
            "dark_level": results["dark_v"],
        }
        print(f"gm_ms = {stage.transconductance * 1e3:.4f}")
        print(f"go_ms = {stage.output_conductance * 1e3:.4f}")
        print(f"rf_kohm = {1e-3 / blocks['rf_conductance']:.4f}")
        print(f"mf_us = {blocks['mf_conductance'] * 1e6:.3f}")
        print(f"gf_us = {stage.feedback_conductance * 1e6:.3f}")
        print(f"stage_cin_ff = {stage.input_capacitance * 1e15:.2f}")
        print(f"stage_cf_ff = {stage.feedback_capacitance * 1e15:.2f}")
        print(f"stage_cout_ff = {stage.output_capacitance * 1e15:.2f}")
        print(f"photodiode_ff = {diode * 1e15:.2f}")
        print(f"slicer_input_ff = {slicer_load * 1e15:.2f}")
        print(f"wiring_capacitors = {wiring.capacitors}")
        print(f"wiring_pd_ff = {(wiring.pd + top_pd) * 1e15:.2f}")
        print(f"wiring_tia_out_ff = {wiring.tia_out * 1e15:.2f}")
        print(f"wiring_across_ff = {wiring.across * 1e15:.2f}")
        print(f"cin_ff = {params['input_capacitance'] * 1e15:.2f}")
        print(f"cf_ff = {params['feedback_capacitance'] * 1e15:.2f}")
        print(f"cout_ff = {params['output_capacitance'] * 1e15:.2f}")
        print(f"zt_model_kohm = {dc_transimpedance(stage) / 1e3:.4f}")
        print(f"zt_transistors_kohm = {results['zt_low'] / 1e3:.4f}")

        # Fit the compression to the DC sweep of tia_out
        currents, tia_out = read_table(os.path.join(directory, "compression.txt"), ["tia_out"])
        compression = fit_compression(currents, [tia_out[0] - value for value in tia_out], dc_transimpedance(stage))
        params.update(knee_current=compression.knee_a, linear_share=compression.share)
        print(f"knee_ua = {compression.knee_a * 1e6:.3f}")
        print(f"linear_share = {compression.share:.4f}")
        print(f"compression_rms_mv = {1000 * compression.rms_v:.3f}")

        # Fit the post-amplifier's poles, then its limit with the gain held
        freqs, real, imag = read_table(os.path.join(directory, "limiter_ac.txt"), ["limiter_gain", "limiter_gain"])
        poles = fit_poles(freqs, [complex(a, b) for a, b in zip(real, imag)])
        vin, limiter = read_table(os.path.join(directory, "limiter.txt"), ["vin", "limiter"])[1:]
        limiter_fit = fit_limiter(vin, limiter, poles.gain)
        params.update(limiter_gain=poles.gain, limiter_high=limiter_fit.high_v, limiter_low=limiter_fit.low_v)
        for index in range(MOST_POLES):
            params[f"limiter_pole{index + 1}"] = poles.poles[index] if index < len(poles.poles) else 0.0
        print(f"limiter_gain = {poles.gain:.4f}")
        print(f"limiter_poles_mhz = {' '.join(f'{pole / 1e6:.1f}' for pole in poles.poles)}")
        print(f"limiter_pole_count = {len(poles.poles)}")
        print(f"limiter_pole_fit_rms = {poles.rms:.4f}")
        print(f"limiter_high_mv = {1000 * limiter_fit.high_v:.2f}")
        print(f"limiter_low_mv = {1000 * limiter_fit.low_v:.2f}")
        print(f"limiter_offset_mv = {1000 * limiter_fit.offset_v:.3f}")
        print(f"limiter_fit_rms_mv = {1000 * limiter_fit.rms_v:.3f}")

        # Take the converter's gain from limp - limm to its output, and its pole from the edges
        limiter, cmp = read_table(os.path.join(directory, "slicer.txt"), ["vin", "limiter", "cmp"])[2:]
        converter_gain = peak_slope(limiter, cmp)
        transition = 0.5 * (results["rise"] + results["fall"])
        converter_pole = edge_pole(transition)
        params.update(converter_gain=converter_gain, converter_pole=converter_pole)
        print(f"converter_gain = {converter_gain:.1f}")
        print(f"converter_edge_ps = {transition * 1e12:.1f}")
        print(f"converter_pole_mhz = {converter_pole / 1e6:.1f}")
        print(f"trip_ua = {results['trip_a'] * 1e6:.3f}")

        # Size the noise source from the input-referred noise
        noise_freqs, density = read_table(os.path.join(directory, "noise.txt"), ["density"])
        gain_freqs, pair_gain = read_table(os.path.join(directory, "pair_gain.txt"), ["pair_gain"])
        if noise_freqs != gain_freqs:
            raise MeasurementError("the noise and gain sweeps have different frequencies")
        in_rms = input_noise(noise_freqs, density, pair_gain, results["zt_low"])
        noise_step_s = 1e-9 / RATE_GBPS / NOISE_STEPS_PER_BIT
        sigma = noise_sigma(in_rms, NOISE_BAND_HZ, noise_step_s)
        print(f"in_rms_ua = {in_rms * 1e6:.4f}")
        print(f"noise_sigma_ua = {sigma * 1e6:.4f}")

        params.update(code=CAL_CODE, half=CAL_HALF, dac_step=DAC_STEP_A, offset=CAL_OFFSET_A)
        threshold = CAL_OFFSET_A + DAC_STEP_A * (CAL_CODE - 32 + 0.5 * CAL_HALF)
        print(f"threshold_ua = {threshold * 1e6:.3f}")
        print(f"threshold_error_ua = {THRESHOLD_ERROR_A * 1e6:.3f}")
        osdi = compile_model(directory)

        # Compare the model's bandwidth with the transistors'
        simulate(directory, "model_ac", model_ac_deck(osdi, params, vddd))
        freqs, real, imag = read_table(os.path.join(directory, "model_transimpedance.txt"), ["zt", "zt"])
        bw_model = bandwidth(freqs, [abs(complex(a, b)) for a, b in zip(real, imag)])
        print(f"bw_transistors_mhz = {bw_transistors / 1e6:.1f}")
        print(f"bw_model_mhz = {bw_model / 1e6:.1f}")
        print(f"bw_error_pct = {100 * abs(bw_model / bw_transistors - 1):.3f}")

        # Run one PRBS period through the model with the threshold high and low
        bits = transmitted(ORDER, LEAD_BITS, (1 << ORDER) - 1)
        stimulus = os.path.join(directory, "prbs.txt")
        write_stimulus(stimulus, bits)
        bit_s = 1e-9 / RATE_GBPS
        step_s = bit_s / SAMPLES_PER_BIT
        stop_s = step_s * math.ceil((START_S + (len(bits) + DELAY_BITS + 1) * bit_s) / step_s)
        simulate(directory, "model_prbs", model_prbs_deck(osdi, params, vddd, stimulus, sigma, seed, stop_s))
        record = os.path.join(directory, "record.txt")
        columns = read_table(record, [f"{kind}_{name}" for name, _ in SIGNS for kind in ("vin", "out")] + ["noise"],
                             samples=round(stop_s / step_s) + 1)
        if any(abs(time - index * step_s) > 1e-3 * step_s for index, time in enumerate(columns[0])):
            raise MeasurementError("the record is not on its time grid")
        check_noise(columns[-1], sigma)

        # Measure the eye on the slicer input about the threshold, because limiting and the
        # converter's swing to the rails would hide the margin. Count errors at the output.
        first = round(START_S / step_s) + LEAD_BITS * SAMPLES_PER_BIT
        period = bits[LEAD_BITS:]
        phases = DELAY_BITS * SAMPLES_PER_BIT
        eyes, errors = {}, {}
        for index, (name, _) in enumerate(SIGNS):
            vin, out = columns[1 + 2 * index], columns[2 + 2 * index]
            eyes[name] = eye_about_threshold(vin, period, first=first, samples_per_bit=SAMPLES_PER_BIT, phases=phases)
            errors[name] = count_errors(out, period, first=first, samples_per_bit=SAMPLES_PER_BIT, phases=phases,
                                        threshold=vddd / 2)
        worst = min(eyes, key=lambda name: eyes[name].percent)

        # Keep the worse eye as a density for the datasheet, then drop the record (about 110 MB a corner)
        vin = columns[1 + 2 * [name for name, _ in SIGNS].index(worst)]
        write_eye_density(os.path.join(directory, "eye_density.txt"), vin[first:first + len(period) * SAMPLES_PER_BIT],
                          step_s)
        os.remove(record)
    except MeasurementError as error:
        fail(str(error))

    for name, _ in SIGNS:
        eye = eyes[name]
        print(f"eye_{name}_pct = {eye.percent:.2f}")
        print(f"eye_{name}_above_mv = {1000 * eye.above:.3f}")
        print(f"eye_{name}_below_mv = {1000 * eye.below:.3f}")
        print(f"eye_{name}_swing_mv = {1000 * eye.swing:.3f}")
        print(f"eye_{name}_delay_ps = {eye.phase * step_s * 1e12:.1f}")
        print(f"errors_{name} = {errors[name].count}")
        print(f"window_{name}_ps = {errors[name].window * step_s * 1e12:.1f}")
    print(f"eye_pct = {eyes[worst].percent:.2f}")
    print(f"errors = {sum(result.count for result in errors.values())}")
    print(f"bits = {2 * len(period)}")


if __name__ == "__main__":
    main()
