"""Photocurrent stimulus tests."""

import pytest

from photon import stimulus
from photon.error_counter import count_errors, transmitted

BIT = 0.8e-9
START = 10e-9


def test_levels_and_edges_of_a_short_pattern():
    corners = stimulus.waveform([0, 1, 1, 0], bit_s=BIT, start_s=START, amplitude_a=20e-6)
    half_edge = stimulus.EDGE_S / 2
    expected = [
        (0.0, 0.0),
        (START + BIT - half_edge, 0.0),
        (START + BIT + half_edge, 20e-6),
        (START + 3 * BIT - half_edge, 20e-6),
        (START + 3 * BIT + half_edge, 0.0),
        (START + 4 * BIT + 0, 0.0),
    ]
    assert len(corners) == len(expected) - 1
    for (time, level), (want_time, want_level) in zip(corners, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert level == pytest.approx(want_level, abs=1e-12)


def test_pattern_ending_high_returns_to_dark():
    corners = stimulus.waveform([1], bit_s=BIT, start_s=START, amplitude_a=5e-6)
    assert corners[-1][1] == 0.0
    assert corners[-1][0] == pytest.approx(START + BIT + stimulus.EDGE_S / 2)


def test_longest_run_of_ones_ends_where_its_light_falls():
    bits = [0, 1, 0, 1, 1, 1, 0, 1, 1]
    assert stimulus.longest_ones_end(bits, bit_s=BIT, start_s=START) == pytest.approx(START + 6 * BIT)


def test_stimulus_read_back_by_the_error_counter_has_no_errors():
    sent = transmitted(7, 8, 127) + [0] * 6
    corners = stimulus.waveform(sent, bit_s=BIT, start_s=START, amplitude_a=20e-6)
    corners.append((START + len(sent) * BIT, 0.0))
    times = [time for time, _ in corners]
    volts = [level / 20e-6 * 1.2 for _, level in corners]
    result = count_errors(times, volts, bit_s=BIT, start_s=START, threshold=0.6)
    assert result.errors == 0
    assert result.delay_ns < 0.5 * BIT * 1e9


def test_include_file_holds_the_source_and_times(tmp_path):
    path = tmp_path / "link.inc"
    stimulus.write_include(str(path), rate_gbps=1.25, amplitude_ua=20, start_ns=540)
    text = path.read_text()
    assert "iphoto vdda pd pwl(" in text
    assert ".csparam t_data_start = 5.400000e-07" in text
    assert ".csparam t_data_end = 6.480000e-07" in text
    assert max(float(line.split()[2]) for line in text.splitlines() if line.startswith("+ ") and len(line.split()) == 3) \
        == pytest.approx(20e-6)
