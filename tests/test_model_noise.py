"""Model bench noise sizing and records."""

import importlib.util
import math
import os
import random

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def sweep(start=1e6, stop=1e9, per_decade=40):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


# Input-referred noise

def test_input_noise_of_a_white_density():
    freqs = sweep()
    density = [20e-9] * len(freqs)
    gain = [2.0] * len(freqs)
    expected = math.sqrt((10e-9) ** 2 * (1e9 - 1e6)) / 2500
    assert bench.input_noise(freqs, density, gain, 2500) == pytest.approx(expected, rel=1e-9)


def test_input_noise_of_a_rising_density():
    freqs = [index * 1e6 for index in range(1, 1001)]
    density = [1e-9 * freq / 1e8 for freq in freqs]
    expected = math.sqrt(1e-18 / 1e16 * (1e27 - 1e18) / 3) / 1000
    assert bench.input_noise(freqs, density, [1.0] * len(freqs), 1000) == pytest.approx(expected, rel=1e-4)


def test_input_noise_stops_at_the_band():
    freqs = sweep(stop=4e9)
    density = [20e-9] * len(freqs)
    gain = [2.0] * len(freqs)
    expected = math.sqrt((10e-9) ** 2 * (1e9 - 1e6)) / 2500
    assert bench.input_noise(freqs, density, gain, 2500) == pytest.approx(expected, rel=1e-9)


def test_input_noise_fails_short_of_the_band():
    freqs = sweep(stop=5e8)
    with pytest.raises(bench.MeasurementError):
        bench.input_noise(freqs, [1e-8] * len(freqs), [1.0] * len(freqs), 1000)


def test_input_noise_fails_on_a_dead_gain():
    freqs = sweep()
    gain = [1.0] * len(freqs)
    gain[5] = 0.0
    with pytest.raises(bench.MeasurementError):
        bench.input_noise(freqs, [1e-8] * len(freqs), gain, 1000)


# Source sizing

def test_noise_sigma_of_a_held_source():
    # 0.2 uA over 1 GHz from 100 ps steps: 2 sigma^2 (100 ps) (1 GHz) = (0.2 uA)^2
    assert bench.noise_sigma(0.2e-6, 1e9, 100e-12) == pytest.approx(0.2e-6 / math.sqrt(0.2), rel=1e-9)


def test_noise_sigma_carries_the_band_power():
    # Power of a held random sequence below the band, from its periodogram
    generator = random.Random(7)
    step_s, count, sigma = 100e-12, 4096, 1.0
    samples = [generator.gauss(0.0, sigma) for _ in range(count)]
    duration = count * step_s
    band_hz = 1e9
    power = 0.0
    for harmonic in range(1, round(band_hz * duration) + 1):
        freq = harmonic / duration
        coefficient = sum(value * complex(math.cos(2 * math.pi * index * harmonic / count),
                                          -math.sin(2 * math.pi * index * harmonic / count))
                          for index, value in enumerate(samples)) / count
        hold = math.sin(math.pi * freq * step_s) / (math.pi * freq * step_s)
        power += 2 * abs(coefficient * hold) ** 2
    in_rms = math.sqrt(power)
    print(f"in-band rms of the held source: {in_rms:.4f}")
    assert bench.noise_sigma(in_rms, band_hz, step_s) == pytest.approx(sigma, rel=0.08)


def test_noise_sigma_fails_on_a_zero_step():
    with pytest.raises(bench.MeasurementError):
        bench.noise_sigma(0.2e-6, 1e9, 0.0)


def test_noise_check_passes_a_live_source():
    generator = random.Random(3)
    bench.check_noise([generator.gauss(0.0, 0.5e-6) for _ in range(20000)], 0.5e-6)


def test_noise_check_fails_a_source_that_stopped():
    generator = random.Random(3)
    samples = [generator.gauss(0.0, 0.5e-6) for _ in range(2000)] + [0.1e-6] * 18000
    with pytest.raises(bench.MeasurementError):
        bench.check_noise(samples, 0.5e-6)


def test_noise_check_fails_a_uniform_draw():
    generator = random.Random(3)
    with pytest.raises(bench.MeasurementError):
        bench.check_noise([generator.uniform(-0.5e-6, 0.5e-6) for _ in range(20000)], 0.5e-6)


# Records

def write(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    return str(path)


def test_read_table_reads_a_complex_vector(tmp_path):
    path = write(tmp_path, " frequency zt zt\n 1e6 2.9e3 -3.0\n 2e6 2.9e3 -6.0\n 4e6 2.8e3 -12.0\n")
    freqs, real, imag = bench.read_table(path, ["zt", "zt"])
    assert freqs == [1e6, 2e6, 4e6]
    assert imag == [-3.0, -6.0, -12.0]


@pytest.mark.parametrize("text", [
    "",
    " frequency other\n 1e6 1\n 2e6 2\n 3e6 3\n",
    " frequency zt\n 1e6 1\n 2e6 1e-3x\n 3e6 3\n",
    " frequency zt\n 1e6 1\n 2e6 nan\n 3e6 3\n",
    " frequency zt\n 1e6 1\n 2e6 2 7\n 3e6 3\n",
    " frequency zt\n 2e6 1\n 1e6 2\n 3e6 3\n",
    " frequency zt\n 1e6 1\n 2e6 2\n",
])
def test_read_table_rejects_a_garbled_record(tmp_path, text):
    with pytest.raises(bench.MeasurementError):
        bench.read_table(write(tmp_path, text), ["zt"])


def test_read_table_rejects_a_missing_record(tmp_path):
    with pytest.raises(bench.MeasurementError):
        bench.read_table(str(tmp_path / "none.txt"), ["zt"])


def test_read_results_needs_every_name():
    log = "result_dark_v = 0.5885\nresult_zt_low = 2822.6\nresult_rise = \n"
    assert bench.read_results(log, ["dark_v", "zt_low"]) == {"dark_v": 0.5885, "zt_low": 2822.6}
    with pytest.raises(bench.MeasurementError):
        bench.read_results(log, ["dark_v", "rise"])


def test_read_table_keeps_the_samples_asked_for(tmp_path):
    text = " time vin\n 0 1\n 1e-9 2\n 2e-9 3\n 3e-9 4\n 3e-9 4\n"
    times, values = bench.read_table(write(tmp_path, text), ["vin"], samples=4)
    assert times == [0, 1e-9, 2e-9, 3e-9]
    assert values == [1, 2, 3, 4]
    with pytest.raises(bench.MeasurementError):
        bench.read_table(write(tmp_path, text), ["vin"])
    with pytest.raises(bench.MeasurementError):
        bench.read_table(write(tmp_path, text), ["vin"], samples=6)


FLAT = """.subckt rx_core pd rep_in vg out ntail vdda vddd vss
X1 xslicer_n1p tia_out xslicer_t1 vss sg13_lv_nmos w=8u l=0.15u
X2 xslicer_n1m rep_out xslicer_t1 vss sg13_lv_nmos w=8u l=0.15u
X3 xslicer_limp xslicer_n1m xslicer_t2 vss sg13_lv_nmos w=8u l=0.15u
X4 xslicer_limm xslicer_n1p xslicer_t2 vss sg13_lv_nmos w=8u l=0.15u
.ends
"""

HIERARCHICAL = """.subckt slicer inp inn out ntail vdda vddd vss
XM1 n1m inp t1 vss sg13_lv_nmos w=8u l=0.15u
XM2 n1p inn t1 vss sg13_lv_nmos w=8u l=0.15u
XM3 limm n1p t2 vss sg13_lv_nmos w=8u l=0.15u
XM4 limp n1m t2 vss sg13_lv_nmos w=8u l=0.15u
.ends slicer
.subckt rx_core pd rep_in vg out ntail vdda vddd vss
xslicer rep_out tia_out out ntail vdda vddd vss slicer
.ends rx_core
"""


def test_slicer_nodes_of_flat_and_hierarchical_cores():
    flat = bench.slicer_nodes(FLAT)
    hierarchical = bench.slicer_nodes(HIERARCHICAL)
    assert (flat["n1p"], flat["limm"]) == ("xrx.xcore.xslicer_n1p", "xrx.xcore.xslicer_limm")
    assert (hierarchical["n1m"], hierarchical["limp"]) == ("xrx.xcore.xslicer.n1m", "xrx.xcore.xslicer.limp")
    assert bench.is_flat(flat) and not bench.is_flat(hierarchical)


@pytest.mark.parametrize("text", [
    FLAT.replace("xslicer_limp", "xslicer_n2p"),
    HIERARCHICAL.replace("limm", "n2m"),
    HIERARCHICAL.split(".subckt rx_core")[0],
    ".subckt rx_core pd rep_in vg out ntail vdda vddd vss\n.ends\n",
])
def test_slicer_nodes_fail_when_a_node_is_missing(text):
    with pytest.raises(bench.MeasurementError):
        bench.slicer_nodes(text)
