"""Behavioural model bench."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from photon.error_counter import transmitted  # noqa: E402
from photon.stimulus import waveform  # noqa: E402

MODEL_SOURCE = os.path.join(ROOT, "model", "rx_frontend.va")
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
KIT_MODELS = [os.path.join(PDK, "libs.tech", "ngspice", "osdi", name)
              for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
TOP = os.path.join(ROOT, "cells", "rx_analog.spice")
HARNESS = [os.path.join(ROOT, "benches", name) for name in ("photodiode.spice", "receiver.spice", "static_code.spice")]

# Code after calibration at zero offset, as in the ac and noise benches. A search that
# ends at code 32 reports an offset of -0.5 uA, and code 42 with the half unit then puts
# the model's threshold at 10 uA.
CAL_CODE = 42
CAL_HALF = 1
CAL_OFFSET_A = -0.5e-6
DAC_STEP_A = 1e-6

REFERENCE_HZ = 10e6
FIT_SPAN = 2.0
NOISE_BAND_HZ = 1e9
COMPRESSION_TOP_A = 200e-6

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


class MeasurementError(Exception):
    """A record is missing or garbled, or a fit does not converge."""


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


# Records

def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    names lists the header words after the scale, a complex vector's name twice.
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


def pole_pair(freq, pole_hz, quality):
    """Response of 1 / (1 + s / (q w0) + s^2 / w0^2) at one frequency."""
    ratio = 1j * freq / pole_hz
    return 1 / (1 + ratio / quality + ratio * ratio)


@dataclass
class PoleFit:
    zt_ohm: float
    pole_hz: float
    quality: float
    rms_db: float


def fit_pole_pair(freqs, response, reference_hz=REFERENCE_HZ, span=FIT_SPAN):
    """Transimpedance and pole pair fitted to the magnitude up to span times the bandwidth."""
    magnitudes = [abs(value) for value in response]
    zt = interpolate_log(freqs, magnitudes, reference_hz)
    corner = bandwidth(freqs, magnitudes, reference_hz)
    points = [(freq, 20 * math.log10(magnitude / zt))
              for freq, magnitude in zip(freqs, magnitudes) if freq <= span * corner]
    if len(points) < 10:
        raise MeasurementError("too few points below the fit's top frequency")

    def residuals(params):
        pole_hz, quality = math.exp(params[0]), math.exp(params[1])
        return [gain_db - 20 * math.log10(abs(pole_pair(freq, pole_hz, quality))) for freq, gain_db in points]

    params, cost = least_squares(residuals, [math.log(corner), math.log(math.sqrt(0.5))])
    rms_db = math.sqrt(cost / len(points))
    if rms_db > 0.5:
        raise MeasurementError(f"the pole pair misses the response by {rms_db:.2f} dB rms")
    return PoleFit(zt_ohm=zt, pole_hz=math.exp(params[0]), quality=math.exp(params[1]), rms_db=rms_db)


# Large-signal compression

def compress(current, zt, knee, share):
    """Swing of the compressed TIA, as the model computes it."""
    return knee * math.tanh((1 - share) * zt * current / knee) + share * zt * current


@dataclass
class CompressionFit:
    knee_v: float
    share: float
    rms_v: float


def fit_compression(currents, swings, zt):
    """Knee and linear share of the compressed swing, with the small-signal zt held."""
    if len(currents) < 10 or currents[0] != 0:
        raise MeasurementError("the compression sweep must start at zero and hold ten points or more")

    def residuals(params):
        knee, share = math.exp(params[0]), 1 / (1 + math.exp(-params[1]))
        return [compress(current, zt, knee, share) - swing for current, swing in zip(currents, swings)]

    params, cost = least_squares(residuals, [math.log(0.1), 0.0])
    rms = math.sqrt(cost / len(currents))
    top = max(abs(swing) for swing in swings)
    if rms > 0.02 * top:
        raise MeasurementError(f"the compression misses the sweep by {1000 * rms:.1f} mV rms")
    return CompressionFit(knee_v=math.exp(params[0]), share=1 / (1 + math.exp(-params[1])), rms_v=rms)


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


# Slicer

def peak_slope(inputs, outputs):
    """Largest slope of a swept transfer curve."""
    slopes = [(outputs[k] - outputs[k - 1]) / (inputs[k] - inputs[k - 1])
              for k in range(1, len(inputs)) if inputs[k] != inputs[k - 1]]
    if not slopes:
        raise MeasurementError("the slicer sweep has no span")
    return max(slopes)


def slicer_pole(transition_s):
    """Pole of a first-order output whose 10 to 90% edge after a hard step takes transition_s."""
    if transition_s <= 0:
        raise MeasurementError("the slicer's edge time is not positive")
    return math.log(9) / (2 * math.pi * transition_s)


# Eye

@dataclass
class Eye:
    percent: float
    phase: int
    opening: float
    swing: float


def eye_opening(values, bits, *, first, samples_per_bit, phases):
    """Vertical opening in percent of the mean swing at the best of `phases` sampling phases.

    Bit k is sampled at values[first + k * samples_per_bit + phase]. Phases whose mean swing
    is not positive are skipped, so an inverted record has no eye and fails.
    """
    last = first + (len(bits) - 1) * samples_per_bit + phases - 1
    if first < 0 or last >= len(values):
        raise MeasurementError(f"the record holds {len(values)} samples and needs {last + 1}")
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
        opening = min(ones) - max(zeros)
        eye = Eye(percent=100 * opening / swing, phase=phase, opening=opening, swing=swing)
        if best is None or eye.percent > best.percent:
            best = eye
    if best is None:
        raise MeasurementError("no sampling phase has a positive swing")
    return best


def fewest_errors(values, bits, *, first, samples_per_bit, phases, threshold):
    """Fewest wrong decisions over the sampling phases, and the phase that has them."""
    last = first + (len(bits) - 1) * samples_per_bit + phases - 1
    if first < 0 or last >= len(values):
        raise MeasurementError(f"the record holds {len(values)} samples and needs {last + 1}")
    counts = []
    for phase in range(phases):
        counts.append(sum(int(values[first + index * samples_per_bit + phase] > threshold) != bit
                          for index, bit in enumerate(bits)))
    fewest = min(counts)
    return fewest, counts.index(fewest)


# Transistor deck

def pair_nodes(netlist):
    """Simulator names of the slicer's first-pair outputs, flat (extracted) or hierarchical."""
    with open(netlist, encoding="utf-8") as handle:
        text = handle.read().lower()
    core = re.search(r"^\.subckt\s+rx_core\b(.*?)^\.ends", text, re.M | re.S)
    if not core:
        raise MeasurementError("rx_core is not in the netlist")
    body = core.group(1)
    if re.search(r"\bxslicer_n1p\b", body) and re.search(r"\bxslicer_n1m\b", body):
        return "xrx.xcore.xslicer_n1p", "xrx.xcore.xslicer_n1m"
    if re.search(r"^xslicer\s.*\bslicer\s*$", body, re.M):
        return "xrx.xcore.xslicer.n1p", "xrx.xcore.xslicer.n1m"
    raise MeasurementError("the slicer's first pair is neither flat nor an xslicer instance in rx_core")


TRANSISTOR_RESULTS = ("dark_v", "balance_a", "pair_offset_mv", "trip_a", "zt_low",
                      "rise", "fall")


def transistor_deck(header, netlist, pair, vddd):
    includes = "\n".join(f".include {name}" for name in [header, STDCELLS, netlist, TOP] + HARNESS)
    pair_p, pair_m = pair
    bit_s = 1e-9 / RATE_GBPS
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

* Find the dark operating point
op
echo "result_dark_v = $&v(xrx.xcore.tia_out)"

* Sweep the transimpedance to the slicer input
ac dec 50 1meg 10g
let zt = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
wrdata transimpedance.txt zt

* Sweep the photocurrent up to 200 uA
dc iphoto 0 {COMPRESSION_TOP_A} 2u
let tia_out = v(xrx.xcore.tia_out)
wrdata compression.txt tia_out

* Find the balance of the first pair and the trip of the slicer
dc iphoto 0 25u 0.05u
let pair_out = v({pair_p}) - v({pair_m})
meas dc balance_a when pair_out=0 cross=1
meas dc coarse_trip when v(cmp)=mid cross=1
echo "result_balance_a = $&balance_a"
set balance = "$&balance_a"
let sweep_start = coarse_trip - 0.15u
let sweep_stop = coarse_trip + 0.15u
dc iphoto $&sweep_start $&sweep_stop 0.001u
let vin = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let cmp = v(cmp)
wrdata slicer.txt vin cmp
meas dc trip_a when cmp=mid cross=1
echo "result_trip_a = $&trip_a"

* Take the noise at the first pair's output, with the pair balanced
alter iphoto dc = $balance
op
let pair_offset_mv = 1000*abs(v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out))
echo "result_pair_offset_mv = $&pair_offset_mv"
noise v({pair_p}, {pair_m}) iphoto dec 40 1meg {NOISE_BAND_HZ}
setplot previous
let density = onoise_spectrum
wrdata noise.txt density
ac dec 40 1meg {NOISE_BAND_HZ}
let slicer_input = v(xrx.xcore.rep_out) - v(xrx.xcore.tia_out)
let pair_gain = abs((v({pair_p}) - v({pair_m}))/slicer_input)
let transimpedance = abs(slicer_input)
wrdata pair_gain.txt pair_gain
meas ac zt_low find transimpedance at={REFERENCE_HZ}
echo "result_zt_low = $&zt_low"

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

def model_card(params):
    return ".model rxfe rx_frontend\n" + "\n".join(f"+ {key}={value:.6g}" for key, value in params.items())


def model_ac_deck(osdi, params, vddd):
    return f"""* Behavioural model, small signal
.param vddd={vddd}
vvddd vddd 0 {{vddd}}
iphoto 0 pd dc 0 ac 1
nfront pd tia_out rep_out out vddd 0 rxfe
{model_card(params)}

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
    return f"""* Behavioural model, PRBS{ORDER} with input-referred noise
.param vddd={vddd}
.option seed={seed} interp
vvddd vddd 0 {{vddd}}
nfront pd tia_out rep_out out vddd 0 rxfe
{model_card(params)}

* A PWL source of the whole period made the run time grow with the square of its
* length, so the record comes from a filesource
astim %id([0 pd]) stimulus
.model stimulus filesource (file="{stimulus}" amploffset=[0] amplscale=[1]
+ timeoffset=0 timescale=1 timerelative=false amplstep=false)
inoise 0 pd trrandom(2 {noise_step_s:.9e} 0 {sigma:.6e} 0)

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tia_out) v(rep_out) v(out) @inoise[current]
tran {step_s:.9e} {stop_s:.9e} 0 {MAX_STEP_S:.9e}
let vin = v(rep_out) - v(tia_out)
let out = v(out)
let noise = @inoise[current]
wrdata record.txt vin out noise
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
        log = simulate(directory, "transistors", transistor_deck(header, netlist, pair_nodes(netlist), vddd))
        results = read_results(log, TRANSISTOR_RESULTS)
        if results["pair_offset_mv"] > 1:
            raise MeasurementError(f"the first pair is {results['pair_offset_mv']:.3f} mV from balance")

        # Fit the transimpedance and the pole pair
        freqs, real, imag = read_table(os.path.join(directory, "transimpedance.txt"), ["zt", "zt"])
        response = [complex(a, b) for a, b in zip(real, imag)]
        bw_transistors = bandwidth(freqs, [abs(value) for value in response])
        poles = fit_pole_pair(freqs, response)
        print(f"zt_kohm = {poles.zt_ohm / 1e3:.4f}")
        print(f"bw_transistors_mhz = {bw_transistors / 1e6:.1f}")
        print(f"pole_freq_mhz = {poles.pole_hz / 1e6:.1f}")
        print(f"pole_q = {poles.quality:.4f}")
        print(f"pole_fit_rms_db = {poles.rms_db:.4f}")

        # Fit the compression
        currents, tia_out = read_table(os.path.join(directory, "compression.txt"), ["tia_out"])
        swings = [tia_out[0] - value for value in tia_out]
        compression = fit_compression(currents, swings, poles.zt_ohm)
        print(f"knee_mv = {1000 * compression.knee_v:.2f}")
        print(f"linear_share = {compression.share:.4f}")
        print(f"compression_rms_mv = {1000 * compression.rms_v:.3f}")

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

        # Take the slicer's gain and pole
        vin, cmp = read_table(os.path.join(directory, "slicer.txt"), ["vin", "cmp"])[1:]
        gain = peak_slope(vin, cmp)
        transition = 0.5 * (results["rise"] + results["fall"])
        pole = slicer_pole(transition)
        print(f"slicer_gain = {gain:.1f}")
        print(f"slicer_edge_ps = {transition * 1e12:.1f}")
        print(f"slicer_pole_mhz = {pole / 1e6:.1f}")
        print(f"trip_ua = {results['trip_a'] * 1e6:.3f}")

        params = {
            "zt": poles.zt_ohm, "pole_freq": poles.pole_hz, "pole_q": poles.quality,
            "knee": compression.knee_v, "linear_share": compression.share, "dark_level": results["dark_v"],
            "code": CAL_CODE, "half": CAL_HALF, "dac_step": DAC_STEP_A, "offset": CAL_OFFSET_A,
            "slicer_gain": gain, "slicer_pole": pole,
        }
        threshold = CAL_OFFSET_A + DAC_STEP_A * (CAL_CODE - 32 + 0.5 * CAL_HALF)
        print(f"threshold_ua = {threshold * 1e6:.3f}")
        osdi = compile_model(directory)

        # Compare the model's bandwidth with the transistors'
        simulate(directory, "model_ac", model_ac_deck(osdi, params, vddd))
        freqs, real, imag = read_table(os.path.join(directory, "model_transimpedance.txt"), ["zt", "zt"])
        bw_model = bandwidth(freqs, [abs(complex(a, b)) for a, b in zip(real, imag)])
        print(f"bw_model_mhz = {bw_model / 1e6:.1f}")
        print(f"bw_error_pct = {100 * abs(bw_model / bw_transistors - 1):.3f}")

        # Run one PRBS period through the model
        bits = transmitted(ORDER, LEAD_BITS, (1 << ORDER) - 1)
        stimulus = os.path.join(directory, "prbs.txt")
        write_stimulus(stimulus, bits)
        bit_s = 1e-9 / RATE_GBPS
        step_s = bit_s / SAMPLES_PER_BIT
        stop_s = step_s * math.ceil((START_S + (len(bits) + DELAY_BITS + 1) * bit_s) / step_s)
        simulate(directory, "model_prbs", model_prbs_deck(osdi, params, vddd, stimulus, sigma, seed, stop_s))
        record = os.path.join(directory, "record.txt")
        times, vin, out, noise = read_table(record, ["vin", "out", "noise"])
        if any(abs(time - index * step_s) > 1e-3 * step_s for index, time in enumerate(times)):
            raise MeasurementError("the record is not on its time grid")
        check_noise(noise, sigma)

        # Measure the eye on the slicer's input, because the slicer drives its output to the
        # rails and would hide the margin. The errors are counted on its output.
        first = round(START_S / step_s) + LEAD_BITS * SAMPLES_PER_BIT
        period = bits[LEAD_BITS:]
        phases = DELAY_BITS * SAMPLES_PER_BIT
        eye = eye_opening(vin, period, first=first, samples_per_bit=SAMPLES_PER_BIT, phases=phases)
        errors, _ = fewest_errors(out, period, first=first, samples_per_bit=SAMPLES_PER_BIT,
                                  phases=phases, threshold=vddd / 2)

        # Keep the eye as a density for the datasheet, then drop the record (about 70 MB a corner)
        write_eye_density(os.path.join(directory, "eye_density.txt"), vin[first:first + len(period) * SAMPLES_PER_BIT],
                          step_s)
        os.remove(record)
    except MeasurementError as error:
        fail(str(error))

    print(f"eye_pct = {eye.percent:.2f}")
    print(f"eye_opening_mv = {1000 * eye.opening:.3f}")
    print(f"eye_swing_mv = {1000 * eye.swing:.3f}")
    print(f"eye_delay_ps = {eye.phase * step_s * 1e12:.1f}")
    print(f"errors = {errors}")
    print(f"bits = {len(period)}")


if __name__ == "__main__":
    main()
