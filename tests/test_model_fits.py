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


def second_order(freq, pole_hz, quality):
    ratio = 1j * freq / pole_hz
    return 1 / (1 + ratio / quality + ratio * ratio)


# Stage elements of the tt schematic, rounded
STAGE = bench.Stage(transconductance=4.2e-3, output_conductance=0.24e-3, feedback_conductance=0.31e-3,
                    input_capacitance=31e-15, feedback_capacitance=12e-15, output_capacitance=11e-15)


def admittances(stage, freq):
    s = 2j * math.pi * freq
    gf, cf = stage.feedback_conductance, stage.feedback_capacitance
    return (gf + s * (stage.input_capacitance + cf), -(gf + s * cf),
            stage.transconductance - gf - s * cf, stage.output_conductance + gf + s * (stage.output_capacitance + cf))


# Bandwidth

def test_bandwidth_of_one_pole():
    freqs = sweep()
    response = [abs(1 / (1 + 1j * freq / 1.3e9)) for freq in freqs]
    assert bench.bandwidth(freqs, response) == pytest.approx(1.3e9, rel=2e-3)


def test_bandwidth_of_a_maximally_flat_pair_is_its_natural_frequency():
    freqs = sweep()
    response = [abs(second_order(freq, 2.2e9, math.sqrt(0.5))) for freq in freqs]
    assert bench.bandwidth(freqs, response) == pytest.approx(2.2e9, rel=2e-3)


def test_bandwidth_passes_over_peaking():
    freqs = sweep()
    response = [1000 * abs(second_order(freq, 1e9, 1.2)) for freq in freqs]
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


# TIA stage

def test_stage_from_its_admittances():
    stage = bench.stage_from_admittances(*admittances(STAGE, 100e6), 100e6)
    print(f"stage: {stage}")
    for name in ("transconductance", "output_conductance", "feedback_conductance", "input_capacitance",
                 "feedback_capacitance", "output_capacitance"):
        assert getattr(stage, name) == pytest.approx(getattr(STAGE, name), rel=1e-9)


def test_stage_tells_input_and_output_capacitance_in_both_orders():
    for cin, cout in ((31e-15, 11e-15), (11e-15, 31e-15)):
        known = bench.Stage(4.2e-3, 0.24e-3, 0.31e-3, cin, 12e-15, cout)
        stage = bench.stage_from_admittances(*admittances(known, 100e6), 100e6)
        assert (stage.input_capacitance, stage.output_capacitance) == pytest.approx((cin, cout), rel=1e-9)


@pytest.mark.parametrize("slip", ["feedback sign", "no gain", "admittances swapped"])
def test_stage_fails_on_garbled_admittances(slip):
    y11, y12, y21, y22 = admittances(STAGE, 100e6)
    if slip == "feedback sign":
        y12 = -y12
    elif slip == "no gain":
        y21 = -y21
    else:
        y11, y22 = y22, y11
    with pytest.raises(bench.MeasurementError):
        bench.stage_from_admittances(y11, y12, y21, y22, 100e6)


def test_dc_transimpedance_of_the_stage():
    # (gm - gf) / (gf (gm + go)) = 3.89 mS / (0.31 mS x 4.44 mS)
    assert bench.dc_transimpedance(STAGE) == pytest.approx(3.89e-3 / (0.31e-3 * 4.44e-3), rel=1e-9)
    assert abs(bench.closed_loop(STAGE, 1e3)) == pytest.approx(bench.dc_transimpedance(STAGE), rel=1e-6)


def test_closed_loop_of_a_single_pole_stage():
    # With no capacitance across or at the output, the pole is gf (gm + go) / (Cin (go + gf))
    stage = bench.Stage(transconductance=10e-3, output_conductance=1e-3, feedback_conductance=1e-3,
                        input_capacitance=1e-12, feedback_capacitance=0.0, output_capacitance=0.0)
    freqs = sweep()
    response = [abs(bench.closed_loop(stage, freq)) for freq in freqs]
    expected = 1e-3 * 11e-3 / (2 * math.pi * 1e-12 * 2e-3)
    assert bench.bandwidth(freqs, response) == pytest.approx(expected, rel=2e-3)


def test_closed_loop_adds_each_load_to_its_own_side():
    def with_caps(extra_in, extra_out):
        return bench.Stage(STAGE.transconductance, STAGE.output_conductance, STAGE.feedback_conductance,
                           STAGE.input_capacitance + extra_in, STAGE.feedback_capacitance,
                           STAGE.output_capacitance + extra_out)

    for freq in (100e6, 2e9):
        for loads in ((75e-15, 20e-15), (20e-15, 75e-15)):
            assert bench.closed_loop(STAGE, freq, *loads) == pytest.approx(bench.closed_loop(with_caps(*loads), freq))
    heavy_input = abs(bench.closed_loop(STAGE, 2e9, 75e-15, 20e-15))
    heavy_output = abs(bench.closed_loop(STAGE, 2e9, 20e-15, 75e-15))
    assert abs(heavy_input / heavy_output - 1) > 0.05


# Wiring

def test_spice_numbers():
    assert bench.spice_number("3.1099e-16") == pytest.approx(3.1099e-16)
    assert bench.spice_number("10f") == pytest.approx(10e-15)
    assert bench.spice_number("2.5p") == pytest.approx(2.5e-12)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(bench.MeasurementError):
        bench.spice_number("10ff")


CORE = """.subckt rx_core pd rep_in vg out ntail vdda vddd vss
X2 tia_out pd vss vss sg13_lv_nmos w=8u l=0.13u
Cw2 net_1 pd 1.1338e-16
Cw3 net_1 tia_out 1.1444e-16
Cw8 pd vss 2f
Cw9 tia_out pd 0.5f
Cw10 tia_out rep_out 3f
Cw11 rep_out vss 7f
.ends
"""


def test_wiring_sums_each_net_and_the_capacitance_across():
    wiring = bench.wiring_capacitance(bench.core_body(CORE))
    assert wiring.pd == pytest.approx(0.11338e-15 + 2e-15)
    assert wiring.tia_out == pytest.approx(0.11444e-15 + 3e-15)
    assert wiring.across == pytest.approx(0.5e-15)
    assert wiring.capacitors == 6


def test_wiring_fails_on_a_garbled_capacitor():
    with pytest.raises(bench.MeasurementError):
        bench.wiring_capacitance(bench.core_body(CORE.replace("Cw8 pd vss 2f", "Cw8 pd vss 2f m=2")))
    with pytest.raises(bench.MeasurementError):
        bench.wiring_capacitance(bench.core_body(CORE.replace("2f", "2x")))


def test_core_body_needs_rx_core():
    with pytest.raises(bench.MeasurementError):
        bench.core_body(CORE.replace("rx_core", "rx_other"))


def test_top_parameter():
    text = ".param wire_pd = 10f\n.param wire_rep_in = 12f\n"
    assert bench.top_parameter(text, "wire_pd") == pytest.approx(10e-15)
    assert bench.top_parameter(text, "wire_rep_in") == pytest.approx(12e-15)
    with pytest.raises(bench.MeasurementError):
        bench.top_parameter(text, "wire_vg")


# Compression

def test_compression_fit_recovers_knee_and_share():
    currents = [index * 2e-6 for index in range(101)]
    swings = [2917 * bench.compress(current, 40e-6, 0.276) for current in currents]
    fit = bench.fit_compression(currents, swings, 2917)
    print(f"fit: {fit}")
    assert fit.knee_a == pytest.approx(40e-6, rel=1e-3)
    assert fit.share == pytest.approx(0.276, rel=1e-3)


def test_compression_fit_tells_knees_in_both_orders():
    currents = [index * 2e-6 for index in range(101)]
    low = bench.fit_compression(currents, [2500 * bench.compress(i, 20e-6, 0.3) for i in currents], 2500)
    high = bench.fit_compression(currents, [2500 * bench.compress(i, 40e-6, 0.3) for i in currents], 2500)
    assert high.knee_a / low.knee_a == pytest.approx(2.0, rel=1e-3)


def test_compression_fit_fails_on_an_expanding_curve():
    currents = [index * 2e-6 for index in range(101)]
    swings = [2900 * current * (1 + current / 50e-6) for current in currents]
    with pytest.raises(bench.MeasurementError):
        bench.fit_compression(currents, swings, 2900)


def test_compression_fit_needs_a_sweep_from_zero():
    currents = [(index + 1) * 2e-6 for index in range(100)]
    with pytest.raises(bench.MeasurementError):
        bench.fit_compression(currents, [2900 * bench.compress(i, 35e-6, 0.3) for i in currents], 2900)


# Post-amplifier poles

def chain(freqs, gain, poles):
    return [bench.pole_response(freq, gain, poles) for freq in freqs]


def test_pole_response_of_two_poles():
    value = bench.pole_response(1e9, 10.0, [1e9, 2e9])
    assert value == pytest.approx(10 / ((1 + 1j) * (1 + 0.5j)))


@pytest.mark.parametrize("poles", [[0.7e9], [1.2e9, 3e9], [1.5e9, 2.5e9, 6e9]])
def test_pole_fit_finds_the_count_and_the_poles(poles):
    freqs = sweep(stop=30e9, per_decade=40)
    fit = bench.fit_poles(freqs, chain(freqs, 5.2, poles))
    print(f"fit: {fit}")
    assert fit.gain == pytest.approx(5.2, rel=1e-3)
    assert len(fit.poles) == len(poles)
    assert fit.poles == pytest.approx(poles, rel=0.02)


def test_pole_fit_follows_four_equal_stages():
    freqs = sweep(stop=30e9, per_decade=40)
    fit = bench.fit_poles(freqs, chain(freqs, 20.0, [3e9] * 4))
    assert fit.poles == pytest.approx([3e9] * 4, rel=0.01)


def test_pole_fit_drops_poles_that_the_response_does_not_need():
    freqs = sweep(stop=30e9, per_decade=40)
    fit = bench.fit_poles(freqs, chain(freqs, 5.0, [1e9, 2e9, 4e9, 8e9]))
    print(f"fit: {fit}")
    assert len(fit.poles) < 4
    assert fit.rms <= 0.03


def test_pole_fit_tells_chains_in_both_orders():
    freqs = sweep(stop=30e9, per_decade=40)
    for first, second in ((1e9, 2e9), (2e9, 1e9)):
        fit = bench.fit_poles(freqs, chain(freqs, 5.0, [first]))
        other = bench.fit_poles(freqs, chain(freqs, 5.0, [second]))
        assert other.poles[0] / fit.poles[0] == pytest.approx(second / first, rel=1e-3)


def test_pole_fit_fails_on_an_inverted_chain():
    freqs = sweep(stop=30e9, per_decade=40)
    with pytest.raises(bench.MeasurementError):
        bench.fit_poles(freqs, [-value for value in chain(freqs, 5.0, [1e9])])


def test_pole_fit_fails_on_a_garbled_response():
    freqs = sweep(stop=30e9, per_decade=40)
    response = [value * (1 + 0.3 * (-1) ** index) for index, value in enumerate(chain(freqs, 5.0, [1e9]))]
    with pytest.raises(bench.MeasurementError):
        bench.fit_poles(freqs, response)


def test_pole_fit_fails_on_a_short_sweep():
    freqs = sweep(start=5e6, stop=3e9, per_decade=3)
    with pytest.raises(bench.MeasurementError):
        bench.fit_poles(freqs, chain(freqs, 5.0, [1e9]))


# Post-amplifier limit

def limiter_sweep(gain, high, low, offset, top=0.3):
    inputs = [-top + index * top / 100 for index in range(201)]
    return inputs, [bench.limit(vin, gain, high, low, offset) for vin in inputs]


def test_limit_has_the_gain_at_zero_and_its_level_on_each_side():
    assert bench.limit(1e-6, 5.0, 0.4, 0.6, 0.0) == pytest.approx(5e-6, rel=1e-6)
    assert bench.limit(-1e-6, 5.0, 0.4, 0.6, 0.0) == pytest.approx(-5e-6, rel=1e-6)
    assert bench.limit(10.0, 5.0, 0.4, 0.6, 0.0) == pytest.approx(0.4)
    assert bench.limit(-10.0, 5.0, 0.4, 0.6, 0.0) == pytest.approx(-0.6)
    assert bench.limit(0.01, 5.0, 0.4, 0.6, 0.01) == 0.0


def test_limiter_fit_recovers_levels_and_offset():
    inputs, outputs = limiter_sweep(5.2, 0.41, 0.64, 0.9e-3)
    fit = bench.fit_limiter(inputs, outputs, 5.2)
    print(f"fit: {fit}")
    assert fit.high_v == pytest.approx(0.41, rel=1e-3)
    assert fit.low_v == pytest.approx(0.64, rel=1e-3)
    assert fit.offset_v == pytest.approx(0.9e-3, abs=1e-5)


def test_limiter_fit_tells_the_sides_in_both_orders():
    for high, low in ((0.3, 0.6), (0.6, 0.3)):
        fit = bench.fit_limiter(*limiter_sweep(12.0, high, low, 0.0), 12.0)
        assert (fit.high_v, fit.low_v) == pytest.approx((high, low), rel=1e-3)


def test_limiter_fit_fails_short_of_the_limit():
    inputs, outputs = limiter_sweep(5.0, 0.4, 0.6, 0.0, top=0.1)
    with pytest.raises(bench.MeasurementError):
        bench.fit_limiter(inputs, outputs, 5.0)


def test_limiter_fit_fails_on_a_curve_that_is_not_a_tanh():
    inputs = [-0.3 + index * 0.003 for index in range(201)]
    outputs = [0.5 * math.copysign(min(1.0, abs(vin) / 0.02), vin) + 0.2 * vin for vin in inputs]
    with pytest.raises(bench.MeasurementError):
        bench.fit_limiter(inputs, outputs, 5.0)


def test_limiter_fit_fails_on_an_inverted_sweep():
    inputs, outputs = limiter_sweep(5.0, 0.4, 0.6, 0.0)
    with pytest.raises(bench.MeasurementError):
        bench.fit_limiter(inputs, [-value for value in outputs], 5.0)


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


# Converter

def test_edge_pole_from_a_first_order_edge():
    tau = 50e-12
    assert bench.edge_pole(tau * math.log(9)) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-9)


def test_edge_pole_fails_on_a_negative_edge():
    with pytest.raises(bench.MeasurementError):
        bench.edge_pole(-1e-12)


def test_peak_slope_of_a_tanh_converter():
    level = 0.6
    inputs = [(index - 500) * 1e-6 for index in range(1001)]
    outputs = [level * (1 + math.tanh(2800 * vin / level)) for vin in inputs]
    assert bench.peak_slope(inputs, outputs) == pytest.approx(2800, rel=0.01)


def test_peak_slope_fails_on_a_sweep_with_no_span():
    with pytest.raises(bench.MeasurementError):
        bench.peak_slope([1e-3, 1e-3], [0.0, 1.0])
