# ------------------------------------------------------------------------------
# test_transistor_spectrum.py   decks and record of the transistor spectrum
# ------------------------------------------------------------------------------

import math
import re

import numpy as np
import pytest

from zansar import capture, converter, transistor_spectrum as bench

EXPECTED = bench.record()


def ideal(volts):
    return min(1023, max(0, math.floor(512 + volts / (1.8 / 1024))))


def decks(count=bench.DECKS, conversions=bench.SAMPLES // bench.DECKS, lag=0.0):
    found = []
    for index in range(count):
        samples = EXPECTED[index * conversions:(index + 1) * conversions] + lag
        found.append([(float(volts), ideal(volts)) for volts in samples])
    return found


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def test_record_is_coherent_at_minus_half_dbfs():
    assert len(EXPECTED) == 64 and math.gcd(bench.TONE_BIN, 64) == 1
    assert max(abs(EXPECTED)) == pytest.approx(0.9 * 10 ** (-0.5 / 20), rel=2e-3)


def test_decks_assemble_in_order():
    codes = bench.assemble(decks(), 8, EXPECTED)
    assert codes == [ideal(volts) for volts in EXPECTED]


def test_decks_in_the_wrong_order_fail():
    found = decks()
    found[2], found[5] = found[5], found[2]
    with pytest.raises(capture.CaptureError, match="sample 17"):
        bench.assemble(found, 8, EXPECTED)


def test_a_small_lag_of_the_sample_passes():
    assert len(bench.assemble(decks(lag=3e-3), 8, EXPECTED)) == 64


@pytest.mark.parametrize("change", ["short", "missing", "absent"])
def test_a_missing_or_short_deck_fails(change):
    found = decks()
    if change == "short":
        found[3] = found[3][:-1]
    elif change == "missing":
        found[6] = None
    else:
        found = found[:-1]
    with pytest.raises(capture.CaptureError):
        bench.assemble(found, 8, EXPECTED)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def source(text):
    match = re.search(r"^vinp\s+inp\s+0 sin\(0\.9 (\S+) (\S+) 0 0 (\S+)\)", text, re.M)
    return float(match[1]), float(match[2]), float(match[3])


@pytest.mark.parametrize("index", [0, 3, 7])
def test_each_deck_puts_its_samples_on_the_record(index):
    # the sine at the nominal falling edges of SAMPLE, 4 + 16 j cycles after tstart
    half, frequency, degrees = source(bench.deck(index, 8, "/h.spice", "/n.spice"))
    period = converter.MODES["fast"][0]
    times = converter.PREAMBLE * period + (4 + 16 * np.arange(8)) * period
    samples = 2 * half * np.sin(2 * math.pi * frequency * times + math.radians(degrees))
    assert samples == pytest.approx(EXPECTED[8 * index:8 * index + 8], abs=1e-6)


def test_deck_runs_long_enough_for_its_last_code():
    text = bench.deck(0, 2, "/h.spice", "/n.spice")
    stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.M)[1])
    period = converter.MODES["fast"][0]
    ready = converter.PREAMBLE * period + (16 + 14) * period
    assert ready + 5e-9 < stop < ready + 2 * period
    assert "set num_threads=1" in text and "wrdata conversions.txt" in text
