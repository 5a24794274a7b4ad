# ------------------------------------------------------------------------------
# test_capture.py   code capture on synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from zansar import capture

VDD = 1.8


def test_crossing_time_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    ramp = np.array([0.0, 1.0, 1.0])
    assert capture.crossings(time, ramp, 0.25) == pytest.approx([0.25])


def test_rising_and_falling_edges_are_kept_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    pulse = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert capture.crossings(time, pulse, 0.5) == pytest.approx([0.5])
    assert capture.crossings(time, pulse, 0.5, rising=False) == pytest.approx([2.5])


@pytest.mark.parametrize("volts, level", [(1.5, 1), (0.2, 0), (1.45, 1), (0.35, 0)])
def test_logic_levels(volts, level):
    assert capture.logic_level(volts, VDD) == level


def test_undefined_level_fails():
    with pytest.raises(capture.CaptureError):
        capture.logic_level(0.9, VDD)


def bit_waves(time, changes):
    """Ten bit waveforms holding each code from its start time."""
    waves = np.zeros((10, time.size))
    for start, code in changes:
        for index in range(10):
            level = VDD * ((code >> (9 - index)) & 1)
            waves[index, time >= start] = level
    return list(waves)


def test_codes_read_most_significant_first():
    time = np.linspace(0, 4e-6, 4001)
    bits = bit_waves(time, [(0.0, 0), (1e-6, 0b1011001110), (3e-6, 0b0000000011)])
    ready = np.where((time >= 1e-6) & (time < 2e-6) | (time >= 3e-6), VDD, 0.0)
    found = capture.codes(time, bits, ready, VDD, 5e-9)
    assert [code for _, code in found] == [718, 3]
    assert [edge for edge, _ in found] == pytest.approx([1e-6, 3e-6], abs=2e-9)


def test_code_read_past_the_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    ready = np.where(time >= 0.999e-6, VDD, 0.0)
    with pytest.raises(capture.CaptureError):
        capture.codes(time, bit_waves(time, [(0.0, 5)]), ready, VDD, 5e-9)


def test_input_taken_at_the_last_sampling_edge():
    time = np.linspace(0, 2e-6, 2001)
    sample = np.where((time < 0.25e-6) | (time >= 1e-6) & (time < 1.25e-6), VDD, 0.0)
    differential = np.where(time < 0.5e-6, 0.3, -0.4)
    inputs = capture.sampled_inputs(time, sample, differential, VDD, [0.9e-6, 1.9e-6])
    assert inputs == pytest.approx([0.3, -0.4])


def test_no_sampling_edge_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(capture.CaptureError):
        capture.sampled_inputs(time, np.full(time.size, VDD), np.zeros(time.size), VDD, [0.5e-6])


def test_vector_names_lose_probe_and_path(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(d9) v(xdut.sample)\n0 0 1.8\n1e-9 1.8 0\n")
    time, vectors = capture.read_table(path)
    assert sorted(vectors) == ["d9", "sample"]
    assert vectors["d9"] == pytest.approx([0, 1.8])
    assert time == pytest.approx([0, 1e-9])


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        capture.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "time ready\n",
    "ready time\n0 0\n1 1\n",
    "time ready\n0 0\n1 x\n",
    "time ready d9\n0 0 0\n1 1\n",
    "time ready\n0 0\n1 nan\n",
    "time ready\n1 0\n0 1\n",
    "time v(ready) v(xdut.ready)\n0 0 0\n1 1 1\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(capture.CaptureError):
        capture.read_table(path)
