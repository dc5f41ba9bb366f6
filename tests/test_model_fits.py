"""Model bench fits."""

import importlib.util
import math
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def sweep(start=1e6, stop=10e9, per_decade=50):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


def second_order(freqs, zt, pole_hz, quality):
    return [zt * bench.pole_pair(freq, pole_hz, quality) for freq in freqs]


# Bandwidth

def test_bandwidth_of_one_pole():
    freqs = sweep()
    response = [abs(1 / (1 + 1j * freq / 1.3e9)) for freq in freqs]
    assert bench.bandwidth(freqs, response) == pytest.approx(1.3e9, rel=2e-3)


def test_bandwidth_of_a_maximally_flat_pair_is_its_natural_frequency():
    freqs = sweep()
    response = [abs(value) for value in second_order(freqs, 2900, 2.2e9, math.sqrt(0.5))]
    assert bench.bandwidth(freqs, response) == pytest.approx(2.2e9, rel=2e-3)


def test_bandwidth_passes_over_peaking():
    freqs = sweep()
    response = [abs(value) for value in second_order(freqs, 1000, 1e9, 1.2)]
    assert response[freqs.index(min(freqs, key=lambda freq: abs(freq - 0.8e9)))] > 1000
    expected = 1e9 * math.sqrt(1 - 1 / (2 * 1.2 ** 2) + math.sqrt((1 - 1 / (2 * 1.2 ** 2)) ** 2 + 1))
    assert bench.bandwidth(freqs, response) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_fails_when_the_response_never_falls():
    freqs = sweep()
    with pytest.raises(bench.MeasurementError):
        bench.bandwidth(freqs, [1.0] * len(freqs))


def test_bandwidth_fails_without_the_reference_frequency():
    freqs = sweep(start=20e6)
    with pytest.raises(bench.MeasurementError):
        bench.bandwidth(freqs, [abs(1 / (1 + 1j * freq / 1e9)) for freq in freqs])


# Pole pair

@pytest.mark.parametrize("zt, pole_hz, quality", [(2917, 1.114e9, 0.835), (2520, 2.55e9, 0.749), (1800, 1.5e9, 0.45)])
def test_pole_fit_recovers_a_known_pair(zt, pole_hz, quality):
    freqs = sweep()
    fit = bench.fit_pole_pair(freqs, second_order(freqs, zt, pole_hz, quality))
    print(f"fit: {fit}")
    assert fit.zt_ohm == pytest.approx(zt, rel=1e-3)
    assert fit.pole_hz == pytest.approx(pole_hz, rel=1e-3)
    assert fit.quality == pytest.approx(quality, rel=1e-3)
    assert fit.rms_db < 0.01


def test_pole_fit_tells_pairs_in_both_orders():
    freqs = sweep()
    low = bench.fit_pole_pair(freqs, second_order(freqs, 2900, 1.0e9, 0.7))
    high = bench.fit_pole_pair(freqs, second_order(freqs, 2900, 2.0e9, 0.7))
    assert high.pole_hz / low.pole_hz == pytest.approx(2.0, rel=1e-3)


def test_pole_fit_fails_on_a_garbled_response():
    freqs = sweep()
    response = [value * (1 + 0.3 * (-1) ** index)
                for index, value in enumerate(second_order(freqs, 2900, 1e9, 0.7))]
    with pytest.raises(bench.MeasurementError):
        bench.fit_pole_pair(freqs, response)


def test_pole_fit_fails_on_a_short_sweep():
    freqs = sweep(start=5e6, stop=3e9, per_decade=3)
    with pytest.raises(bench.MeasurementError):
        bench.fit_pole_pair(freqs, second_order(freqs, 2900, 1e9, 0.7))


# Compression

def test_compression_fit_recovers_knee_and_share():
    currents = [index * 2e-6 for index in range(101)]
    swings = [bench.compress(current, 2917, 0.116, 0.276) for current in currents]
    fit = bench.fit_compression(currents, swings, 2917)
    print(f"fit: {fit}")
    assert fit.knee_v == pytest.approx(0.116, rel=1e-3)
    assert fit.share == pytest.approx(0.276, rel=1e-3)


def test_compression_fit_tells_knees_in_both_orders():
    currents = [index * 2e-6 for index in range(101)]
    low = bench.fit_compression(currents, [bench.compress(i, 2500, 0.05, 0.3) for i in currents], 2500)
    high = bench.fit_compression(currents, [bench.compress(i, 2500, 0.10, 0.3) for i in currents], 2500)
    assert high.knee_v / low.knee_v == pytest.approx(2.0, rel=1e-3)


def test_compression_fit_fails_on_an_expanding_curve():
    currents = [index * 2e-6 for index in range(101)]
    swings = [2900 * current * (1 + current / 50e-6) for current in currents]
    with pytest.raises(bench.MeasurementError):
        bench.fit_compression(currents, swings, 2900)


def test_compression_fit_needs_a_sweep_from_zero():
    currents = [(index + 1) * 2e-6 for index in range(100)]
    with pytest.raises(bench.MeasurementError):
        bench.fit_compression(currents, [bench.compress(i, 2900, 0.1, 0.3) for i in currents], 2900)


# Solver

def test_least_squares_finds_a_known_minimum():
    params, cost = bench.least_squares(lambda p: [p[0] - 3.0, 2 * (p[1] + 1.5), p[0] + p[1] - 1.5], [0.0, 0.0])
    assert params == pytest.approx([3.0, -1.5], abs=1e-6)
    assert cost == pytest.approx(0.0, abs=1e-12)


def test_least_squares_solves_a_curved_valley_and_fails_when_cut_short():
    def valley(p):
        return [10 * (p[1] - p[0] ** 2), 1 - p[0]]

    params, _ = bench.least_squares(valley, [-1.2, 1.0])
    assert params == pytest.approx([1.0, 1.0], abs=1e-5)
    with pytest.raises(bench.MeasurementError):
        bench.least_squares(valley, [-1.2, 1.0], iterations=3)


def test_least_squares_fails_when_it_cannot_move():
    with pytest.raises(bench.MeasurementError):
        bench.least_squares(lambda p: [math.nan if p[0] != 1.0 else 1.0, p[0]], [1.0])


# Slicer

def test_slicer_pole_from_a_first_order_edge():
    tau = 50e-12
    assert bench.slicer_pole(tau * math.log(9)) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-9)


def test_slicer_pole_fails_on_a_negative_edge():
    with pytest.raises(bench.MeasurementError):
        bench.slicer_pole(-1e-12)


def test_peak_slope_of_a_tanh_slicer():
    level = 0.6
    inputs = [(index - 500) * 1e-7 for index in range(1001)]
    outputs = [level * (1 + math.tanh(12000 * vin / level)) for vin in inputs]
    assert bench.peak_slope(inputs, outputs) == pytest.approx(12000, rel=0.01)


def test_peak_slope_fails_on_a_sweep_with_no_span():
    with pytest.raises(bench.MeasurementError):
        bench.peak_slope([1e-3, 1e-3], [0.0, 1.0])
