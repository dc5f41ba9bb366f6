"""Model bench eye about the threshold and error count."""

import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

from photon.prbs import prbs  # noqa: E402

SAMPLES = 8
# Share of the previous bit at each sampling phase, least at phase 3
ISI = [0.5, 0.4, 0.3, 0.1, 0.2, 0.3, 0.4, 0.5]


def levels_of(bits):
    return [1.0 if bit else -1.0 for bit in bits]


def record(bits, levels, *, isi=ISI, lead=0):
    """Samples of levels[k] + isi[p] * levels[k - 1] at phase p of bit k, after lead samples."""
    values = [0.0] * lead
    previous = -1.0
    for level in levels:
        values += [level + share * previous for share in isi]
        previous = level
    return values + [0.0] * len(isi)


def expected_eye(bits, levels, share, threshold=0.0):
    """Twice the smaller margin about the threshold over the mean swing, worked out from the
    levels at one phase."""
    samples = [level + share * previous for level, previous in zip(levels, [-1.0] + levels[:-1])]
    ones = [value for value, bit in zip(samples, bits) if bit]
    zeros = [value for value, bit in zip(samples, bits) if not bit]
    margin = min(min(ones) - threshold, threshold - max(zeros))
    return 100 * 2 * margin / (sum(ones) / len(ones) - sum(zeros) / len(zeros))


def eye(values, bits, phases=SAMPLES, threshold=0.0):
    return bench.eye_about_threshold(values, bits, first=0, samples_per_bit=SAMPLES, phases=phases,
                                     threshold=threshold)


def test_eye_of_a_record_with_known_interference():
    bits = prbs(7)
    levels = levels_of(bits)
    result = eye(record(bits, levels), bits)
    print(f"eye: {result}")
    assert result.phase == 3
    assert result.opening == pytest.approx(1.8)
    assert (result.above, result.below) == pytest.approx((0.9, 0.9))
    assert result.percent == pytest.approx(expected_eye(bits, levels, 0.1))
    assert 89 < result.percent < 91


def test_eye_takes_the_smaller_margin_about_the_threshold_in_both_signs():
    bits = prbs(7)
    levels = levels_of(bits)
    for threshold, above, below in ((0.3, 0.6, 1.2), (-0.3, 1.2, 0.6)):
        result = eye(record(bits, levels), bits, threshold=threshold)
        print(f"threshold {threshold}: {result}")
        assert result.phase == 3
        assert (result.above, result.below) == pytest.approx((above, below))
        assert result.opening == pytest.approx(1.2)
        assert result.percent == pytest.approx(expected_eye(bits, levels, 0.1, threshold))
        assert 59 < result.percent < 61


def test_eye_is_negative_with_the_threshold_outside():
    bits = prbs(7)
    result = eye(record(bits, levels_of(bits)), bits, threshold=1.2)
    assert result.above == pytest.approx(-0.3)
    assert result.percent < 0


def test_eye_counts_the_worst_one_and_the_worst_zero():
    bits = prbs(7)
    levels = levels_of(bits)
    levels[bits.index(1, 20)] = 0.4
    levels[bits.index(0, 40)] = -0.2
    result = eye(record(bits, levels, isi=[0.0] * SAMPLES), bits)
    print(f"eye: {result}")
    assert (result.above, result.below) == pytest.approx((0.4, 0.2))
    assert result.opening == pytest.approx(0.4)
    assert result.percent == pytest.approx(expected_eye(bits, levels, 0.0))


def test_eye_finds_the_best_phase_in_both_orders():
    bits = prbs(7)
    early = [0.05, 0.2, 0.3, 0.3, 0.4, 0.4, 0.5, 0.5]
    for isi, best in ((early, 0), (list(reversed(early)), 7)):
        result = eye(record(bits, levels_of(bits), isi=isi), bits)
        assert result.phase == best
        assert result.opening == pytest.approx(1.9)


def test_eye_follows_the_record_delay():
    bits = prbs(7)
    values = record(bits, levels_of(bits), lead=5)
    result = eye(values, bits, phases=2 * SAMPLES)
    assert result.phase == 8
    assert result.opening == pytest.approx(1.8)


def test_eye_rejects_an_inverted_record():
    bits = prbs(7)
    values = record(bits, [-level for level in levels_of(bits)])
    with pytest.raises(bench.MeasurementError):
        eye(values, bits)


def test_eye_rejects_a_truncated_record():
    bits = prbs(7)
    values = record(bits, levels_of(bits))[:-3 * SAMPLES]
    with pytest.raises(bench.MeasurementError):
        eye(values, bits)


def test_eye_needs_both_levels():
    bits = [1] * 50
    with pytest.raises(bench.MeasurementError):
        eye(record(bits, [1.0] * 50), bits)


# Errors

def errors(values, bits, samples=SAMPLES, phases=SAMPLES):
    return bench.count_errors(values, bits, first=0, samples_per_bit=samples, phases=phases, threshold=0.0)


def test_errors_count_known_flips():
    bits = prbs(7)
    levels = levels_of(bits)
    for index in (10, 50, 90):
        levels[index] = -levels[index]
    result = errors(record(bits, levels, isi=[0.0] * SAMPLES), bits)
    assert (result.count, result.phase, result.window) == (3, 0, 0)


def test_errors_sit_at_the_centre_of_the_widest_clean_window():
    bits = prbs(7)
    # Phases 0 and 7 sample a wrong level, and phase 3 has isolated flips: the widest
    # clean run is phases 4 to 6
    values = []
    for index, level in enumerate(levels_of(bits)):
        samples = [level] * SAMPLES
        samples[0] = samples[7] = -level
        if index % 20 == 0:
            samples[3] = -level
        values += samples
    values += [0.0] * SAMPLES
    result = errors(values, bits)
    assert (result.count, result.phase, result.window) == (0, 5, 3)


def test_errors_pick_the_cleaner_phase_in_both_orders():
    bits = prbs(7)
    clean = levels_of(bits)
    for noisy_phase, clean_phase in ((0, 1), (1, 0)):
        values = []
        for index, level in enumerate(clean):
            pair = [level, level]
            if index % 10 == 0:
                pair[noisy_phase] = -pair[noisy_phase]
            values += pair
        values += [0.0, 0.0]
        result = errors(values, bits, samples=2, phases=2)
        assert (result.count, result.phase, result.window) == (0, clean_phase, 1)


def test_errors_take_the_fewest_where_no_phase_is_clean():
    bits = prbs(7)
    for many, few in ((0, 1), (1, 0)):
        values = []
        for index, level in enumerate(levels_of(bits)):
            pair = [level, level]
            if index % 10 == 0:
                pair[many] = -pair[many]
            if index % 40 == 0:
                pair[few] = -pair[few]
            values += pair
        values += [0.0, 0.0]
        result = errors(values, bits, samples=2, phases=2)
        assert (result.count, result.phase, result.window) == (4, few, 0)


def test_errors_reject_a_truncated_record():
    bits = prbs(7)
    values = record(bits, levels_of(bits))[:100]
    with pytest.raises(bench.MeasurementError):
        errors(values, bits)
