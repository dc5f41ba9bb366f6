"""Error counter tests on the records that tests/make_cases.py writes."""

import os

import pytest

from photon import error_counter
from photon.error_counter import RecordError, count_errors, read_record
from tests import make_cases

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BIT_NS = make_cases.BIT * 1e9
EDGE_NS = make_cases.EDGE * 1e9
SAMPLE_STEP_NS = BIT_NS / error_counter.PHASES_PER_BIT


def count(name, **changes):
    settings = dict(bit_s=make_cases.BIT, start_s=make_cases.START, threshold=0.6)
    settings.update(changes)
    times, values = read_record(os.path.join(CASES, name))
    return count_errors(times, values, **settings)


def expected_delay_ns(centre_ui):
    """Delay of the eye centre for a window centred centre_ui into each delayed bit."""
    return (make_cases.DELAY_BITS + centre_ui - 0.5) * BIT_NS + EDGE_NS / 2


def test_clean_record_has_no_errors_at_known_delay():
    result = count("clean.txt")
    assert result.errors == 0
    assert result.bits == 127
    assert result.delay_ns == pytest.approx(expected_delay_ns(0.5), abs=2 * SAMPLE_STEP_NS)
    assert result.eye_ui > 0.9


def test_flipped_bits_are_counted_exactly():
    result = count("flips.txt")
    assert result.errors == len(make_cases.FLIPPED)
    assert result.eye_ui == 0.0


@pytest.mark.parametrize("name, centre_ui", [
    ("early.txt", make_cases.NARROW_ONES / 2),
    ("late.txt", 1.0 - make_cases.NARROW_ONES / 2),
])
def test_eye_centre_follows_the_open_part_of_the_bit(name, centre_ui):
    result = count(name)
    assert result.errors == 0
    assert result.delay_ns == pytest.approx(expected_delay_ns(centre_ui), abs=2 * SAMPLE_STEP_NS)
    assert result.eye_ui == pytest.approx(make_cases.NARROW_ONES, abs=3 / error_counter.PHASES_PER_BIT)


def test_early_and_late_records_differ_by_the_window_offset():
    early, late = count("early.txt"), count("late.txt")
    assert late.delay_ns - early.delay_ns == pytest.approx((1.0 - make_cases.NARROW_ONES) * BIT_NS,
                                                           abs=2 * SAMPLE_STEP_NS)


def test_inverted_record_fails_every_phase():
    times, values = read_record(os.path.join(CASES, "clean.txt"))
    inverted = [1.2 - value for value in values]
    result = count_errors(times, inverted, bit_s=make_cases.BIT, start_s=make_cases.START, threshold=0.6)
    assert result.errors > 30


def test_wrong_bit_rate_shows_errors():
    assert count("clean.txt", bit_s=make_cases.BIT / 2).errors > 30
    with pytest.raises(RecordError):
        count("clean.txt", bit_s=make_cases.BIT * 2)


def test_wrong_start_beyond_the_sweep_shows_errors():
    result = count("clean.txt", start_s=make_cases.START - 5 * make_cases.BIT)
    assert result.errors > 30


@pytest.mark.parametrize("name", ["short.txt", "cut.txt", "garbled.txt", "no_header.txt"])
def test_damaged_record_fails(name):
    with pytest.raises(RecordError):
        count(name)


def test_missing_record_fails():
    with pytest.raises(RecordError):
        read_record(os.path.join(CASES, "absent.txt"))


def test_command_prints_figures(capsys):
    status = error_counter.main([os.path.join(CASES, "flips.txt"), "--rate-gbps", "1.25",
                                 "--start-ns", "20", "--threshold", "0.6"])
    assert status == 0
    out = capsys.readouterr().out
    assert "errors = 5" in out.splitlines()
    assert "bits = 127" in out.splitlines()


@pytest.mark.parametrize("name", ["short.txt", "absent.txt"])
def test_command_fails_on_bad_record(name, capsys):
    status = error_counter.main([os.path.join(CASES, name), "--rate-gbps", "1.25", "--start-ns", "20"])
    assert status == 1
    assert "errors =" not in capsys.readouterr().out


def test_committed_cases_match_their_generator(tmp_path):
    make_cases.main(str(tmp_path))
    for name in sorted(os.listdir(tmp_path)):
        with open(tmp_path / name, encoding="ascii") as fresh, open(os.path.join(CASES, name), encoding="ascii") as kept:
            assert fresh.read() == kept.read(), name
