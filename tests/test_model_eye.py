"""Model bench eye opening and error count."""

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


def expected_eye(bits, levels, share):
    """Opening over mean swing, worked out from the levels at one phase."""
    samples = [level + share * previous for level, previous in zip(levels, [-1.0] + levels[:-1])]
    ones = [value for value, bit in zip(samples, bits) if bit]
    zeros = [value for value, bit in zip(samples, bits) if not bit]
    return 100 * (min(ones) - max(zeros)) / (sum(ones) / len(ones) - sum(zeros) / len(zeros))


def test_eye_of_a_record_with_known_interference():
    bits = prbs(7)
    levels = levels_of(bits)
    eye = bench.eye_opening(record(bits, levels), bits, first=0, samples_per_bit=SAMPLES, phases=SAMPLES)
    print(f"eye: {eye}")
    assert eye.phase == 3
    assert eye.opening == pytest.approx(1.8)
    assert eye.percent == pytest.approx(expected_eye(bits, levels, 0.1))
    assert 89 < eye.percent < 91


def test_eye_counts_the_worst_one_and_the_worst_zero():
    bits = prbs(7)
    levels = levels_of(bits)
    levels[bits.index(1, 20)] = 0.4
    levels[bits.index(0, 40)] = -0.2
    eye = bench.eye_opening(record(bits, levels, isi=[0.0] * SAMPLES), bits, first=0, samples_per_bit=SAMPLES,
                            phases=SAMPLES)
    print(f"eye: {eye}")
    assert eye.opening == pytest.approx(0.6)
    assert eye.percent == pytest.approx(expected_eye(bits, levels, 0.0))
    assert 29 < eye.percent < 31


def test_eye_finds_the_best_phase_in_both_orders():
    bits = prbs(7)
    early = [0.05, 0.2, 0.3, 0.3, 0.4, 0.4, 0.5, 0.5]
    for isi, best in ((early, 0), (list(reversed(early)), 7)):
        eye = bench.eye_opening(record(bits, levels_of(bits), isi=isi), bits, first=0, samples_per_bit=SAMPLES,
                                phases=SAMPLES)
        assert eye.phase == best
        assert eye.opening == pytest.approx(1.9)


def test_eye_follows_the_record_delay():
    bits = prbs(7)
    values = record(bits, levels_of(bits), lead=5)
    eye = bench.eye_opening(values, bits, first=0, samples_per_bit=SAMPLES, phases=2 * SAMPLES)
    assert eye.phase == 8
    assert eye.opening == pytest.approx(1.8)


def test_eye_rejects_an_inverted_record():
    bits = prbs(7)
    values = record(bits, [-level for level in levels_of(bits)])
    with pytest.raises(bench.MeasurementError):
        bench.eye_opening(values, bits, first=0, samples_per_bit=SAMPLES, phases=SAMPLES)


def test_eye_rejects_a_truncated_record():
    bits = prbs(7)
    values = record(bits, levels_of(bits))[:-3 * SAMPLES]
    with pytest.raises(bench.MeasurementError):
        bench.eye_opening(values, bits, first=0, samples_per_bit=SAMPLES, phases=SAMPLES)


def test_eye_needs_both_levels():
    bits = [1] * 50
    with pytest.raises(bench.MeasurementError):
        bench.eye_opening(record(bits, [1.0] * 50), bits, first=0, samples_per_bit=SAMPLES, phases=SAMPLES)


def test_errors_count_known_flips():
    bits = prbs(7)
    levels = levels_of(bits)
    for index in (10, 50, 90):
        levels[index] = -levels[index]
    values = record(bits, levels, isi=[0.0] * SAMPLES)
    errors, phase = bench.fewest_errors(values, bits, first=0, samples_per_bit=SAMPLES, phases=SAMPLES,
                                        threshold=0.0)
    assert errors == 3
    assert phase == 0


def test_errors_pick_the_cleaner_phase_in_both_orders():
    bits = prbs(7)
    clean = levels_of(bits)
    for noisy_phase, clean_phase in ((0, 1), (1, 0)):
        shape = [1.0, 1.0]
        values = []
        for index, level in enumerate(clean):
            pair = [level * weight for weight in shape]
            if index % 10 == 0:
                pair[noisy_phase] = -pair[noisy_phase]
            values += pair
        values += [0.0, 0.0]
        errors, phase = bench.fewest_errors(values, bits, first=0, samples_per_bit=2, phases=2, threshold=0.0)
        assert (errors, phase) == (0, clean_phase)


def test_errors_reject_a_truncated_record():
    bits = prbs(7)
    values = record(bits, levels_of(bits))[:100]
    with pytest.raises(bench.MeasurementError):
        bench.fewest_errors(values, bits, first=0, samples_per_bit=SAMPLES, phases=SAMPLES, threshold=0.0)
