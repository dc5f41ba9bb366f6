"""Error counter tests for the data after a loss-of-signal fall."""

import pytest

from photon import error_counter, stimulus
from photon.error_counter import RecordError, first_fall, record_start_after
from photon.prbs import prbs

BIT = 0.8e-9
PERIOD = 127 * BIT
START = 100e-9


def write_record(path, corners):
    lines = ["time v(x)"] + [f"{time:.6e} {value:.6e}" for time, value in corners]
    path.write_text("\n".join(lines) + "\n")


def los_corners(fall_s, end_s):
    """los record: high from the start, falling over 100 ps at fall_s."""
    return [(0.0, 1.2), (fall_s, 1.2), (fall_s + 100e-12, 0.0), (end_s, 0.0)]


def dout_corners(periods, *, flip_at=None, delay_s=0.5e-9):
    """dout of a repeated PRBS7, delayed, with one bit optionally flipped."""
    bits = prbs(7) * periods
    if flip_at is not None:
        bits[flip_at] ^= 1
    corners = stimulus.waveform(bits, bit_s=BIT, start_s=START + delay_s, amplitude_a=1.2)
    end = START + len(bits) * BIT + 10e-9
    corners.append((end, 0.0))
    return corners


def test_fall_is_found_between_samples():
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [1.2, 1.2, 0.0, 0.0]
    assert first_fall(times, values, 0.6, 0.5e-9) == pytest.approx(1.5e-9)


def test_first_of_two_falls_is_taken_in_either_order_of_depth():
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    assert first_fall(times, [1.2, 0.3, 1.2, 0.0, 0.0], 0.6, 0.0) == pytest.approx(2e-9 / 3)
    assert first_fall(times, [1.2, 0.0, 1.2, 0.3, 0.0], 0.6, 0.0) == pytest.approx(0.5e-9)


def test_record_low_at_the_start_fails():
    with pytest.raises(RecordError):
        first_fall([0.0, 1e-9], [0.0, 0.0], 0.6, 0.0)


def test_record_that_never_falls_fails():
    with pytest.raises(RecordError):
        first_fall([0.0, 1e-9, 2e-9], [1.2, 1.2, 0.9], 0.6, 0.0)


def test_start_is_the_next_period_boundary_less_the_lead_in():
    fall = START + 5.5 * PERIOD
    assert record_start_after(fall, start_s=START, bit_s=BIT) == pytest.approx(START + 6 * PERIOD - 8 * BIT)
    on_boundary = START + 3 * PERIOD - 8 * BIT
    assert record_start_after(on_boundary, start_s=START, bit_s=BIT) == pytest.approx(on_boundary)
    assert record_start_after(START, start_s=START, bit_s=BIT) == pytest.approx(START + PERIOD - 8 * BIT)


def run(tmp_path, dout, fall_s, end_ns, capsys):
    write_record(tmp_path / "dout.txt", dout)
    write_record(tmp_path / "los.txt", los_corners(fall_s, START + 20 * PERIOD))
    status = error_counter.main([str(tmp_path / "dout.txt"), "--rate-gbps", "1.25", "--start-ns",
                                 f"{START * 1e9}", "--threshold", "0.6", "--after", str(tmp_path / "los.txt"),
                                 "--end-ns", f"{end_ns}"])
    return status, capsys.readouterr().out.splitlines()


def test_clean_data_after_the_fall_has_no_errors(tmp_path, capsys):
    fall = START + 2.5 * PERIOD
    status, out = run(tmp_path, dout_corners(5), fall, (START + 5 * PERIOD) * 1e9, capsys)
    assert status == 0
    assert "errors = 0" in out
    assert "bits = 254" in out
    assert f"check_start_ns = {(START + 3 * PERIOD - 8 * BIT) * 1e9:.2f}" in out


def test_a_flip_after_the_fall_is_counted_and_one_before_it_is_not(tmp_path, capsys):
    fall = START + 2.5 * PERIOD
    end_ns = (START + 5 * PERIOD) * 1e9
    status, out = run(tmp_path, dout_corners(5, flip_at=3 * 127 + 40), fall, end_ns, capsys)
    assert status == 0
    assert "errors = 1" in out
    status, out = run(tmp_path, dout_corners(5, flip_at=4 * 127 + 100), fall, end_ns, capsys)
    assert status == 0
    assert "errors = 1" in out
    status, out = run(tmp_path, dout_corners(5, flip_at=127 + 40), fall, end_ns, capsys)
    assert status == 0
    assert "errors = 0" in out


def test_light_ending_before_a_whole_period_fails(tmp_path, capsys):
    fall = START + 3.5 * PERIOD
    status, out = run(tmp_path, dout_corners(5), fall, (START + 4.9 * PERIOD) * 1e9, capsys)
    assert status == 1
    assert not any(line.startswith("errors") for line in out)


def test_missing_fall_record_fails(tmp_path, capsys):
    write_record(tmp_path / "dout.txt", dout_corners(3))
    status = error_counter.main([str(tmp_path / "dout.txt"), "--rate-gbps", "1.25", "--start-ns",
                                 f"{START * 1e9}", "--threshold", "0.6", "--after", str(tmp_path / "absent.txt"),
                                 "--end-ns", "500"])
    assert status == 1
    assert "errors" not in capsys.readouterr().out


def test_bits_beyond_one_period_repeat_it():
    sent = error_counter.transmitted(7, 8, 300)
    period = prbs(7)
    assert len(sent) == 308
    assert sent[8:135] == period
    assert sent[135:] == period + period[:46]


def test_whole_periods_stimulus_repeats_the_pattern(tmp_path):
    path = tmp_path / "los.inc"
    stimulus.write_include(str(path), rate_gbps=1.25, amplitude_ua=13, start_ns=760, periods=3)
    text = path.read_text()
    assert "3 whole periods from 760" in text
    assert ".csparam t_data_end = 1.064800e-06" in text
    with pytest.raises(ValueError):
        stimulus.write_include(str(path), rate_gbps=1.25, amplitude_ua=13, start_ns=760, periods=0)
