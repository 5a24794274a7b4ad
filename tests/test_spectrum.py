# ------------------------------------------------------------------------------
# test_spectrum.py   SNDR and ENOB on captures with known answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from zansar import spectrum

AMPLITUDE = 512 * 10 ** (-0.5 / 20)


def quantized_sine(count, cycles, bits=10, phase=0.3, amplitude=None):
    half = 2 ** bits / 2
    level = AMPLITUDE * half / 512 if amplitude is None else amplitude
    wave = half + level * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)
    return np.clip(np.floor(wave), 0, 2 ** bits - 1).astype(int)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_quantizer_at_minus_half_dbfs():
    # 6.02 N + 1.76 dB, less the 0.5 dB back-off
    result = spectrum.analyse(quantized_sine(8192, 1001), 1001)
    assert result.sndr_db == pytest.approx(61.46, abs=0.1)
    assert result.enob == pytest.approx(9.92, abs=0.02)
    assert result.signal_dbfs == pytest.approx(-0.5, abs=0.01)


def test_ideal_quantizer_with_1024_samples():
    result = spectrum.analyse(quantized_sine(1024, 67), 67)
    assert result.sndr_db == pytest.approx(61.46, abs=0.5)
    assert result.tone_bin == 67
    assert result.power.shape == (513,)
    assert result.power[67] == pytest.approx(-0.5, abs=0.01)


def test_one_bit_less_loses_six_db():
    nine = 2 * quantized_sine(8192, 1001, bits=9)
    assert spectrum.analyse(nine, 1001).sndr_db == pytest.approx(61.46 - 6.02, abs=0.15)


def test_sine_with_known_added_noise():
    count, cycles, level, sigma = 4096, 409, 400.0, 2.0
    generator = np.random.default_rng(7)
    samples = 512 + level * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    samples = samples + generator.normal(0, sigma, count)
    expected = 10 * math.log10(level ** 2 / 2 / sigma ** 2)
    assert spectrum.analyse(samples, cycles).sndr_db == pytest.approx(expected, abs=0.2)
    samples = 512 + level * np.sin(2 * np.pi * cycles * np.arange(count) / count)
    samples = samples + generator.normal(0, 2 * sigma, count)
    assert spectrum.analyse(samples, cycles).sndr_db == pytest.approx(expected - 6.02, abs=0.2)


def test_smaller_tone_reads_lower():
    loud = spectrum.analyse(quantized_sine(8192, 1001), 1001)
    quiet = spectrum.analyse(quantized_sine(8192, 1001, amplitude=AMPLITUDE / 2), 1001)
    assert quiet.signal_dbfs == pytest.approx(loud.signal_dbfs - 6.02, abs=0.02)
    assert quiet.sndr_db < loud.sndr_db - 5


def test_third_harmonic_sets_sfdr():
    count, cycles = 1024, 67
    phases = 2 * np.pi * cycles * np.arange(count) / count
    samples = 512 + 400 * np.sin(phases) + 0.4 * np.sin(3 * phases) + 0.1 * np.sin(5 * phases)
    result = spectrum.analyse(samples, cycles)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.spur_bin == 3 * cycles


# a tone of peak 400 codes and a spur of peak 4 codes, 40 dB apart
def tone_and_spur(count, cycles, spur):
    samples = 512 + 400 * np.sin(2 * np.pi * cycles * np.arange(count) / count + 0.3)
    return samples + spur(np.arange(count))


@pytest.mark.parametrize("count, cycles", [(1024, 67), (64, 31)])
def test_spur_in_bin_one(count, cycles):
    result = spectrum.analyse(tone_and_spur(count, cycles, lambda n: 4 * np.sin(2 * np.pi * n / count)), cycles)
    assert result.spur_bin == 1
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert result.sndr_db == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("count, cycles", [(1024, 67), (64, 29)])
def test_spur_at_nyquist_has_its_whole_power(count, cycles):
    # (-1)^n of peak 4 holds 16, against 400^2 / 2 for the tone
    result = spectrum.analyse(tone_and_spur(count, cycles, lambda n: 4.0 * (-1) ** n), cycles)
    assert result.spur_bin == count // 2
    assert result.sfdr_db == pytest.approx(10 * math.log10(400 ** 2 / 2 / 16), abs=0.01)
    assert result.sndr_db == pytest.approx(result.sfdr_db, abs=0.01)


@pytest.mark.parametrize("offset", [-1, 1, 2])
@pytest.mark.parametrize("spur_peak, expected", [(40.0, 20.0), (4.0, 40.0)])
def test_spur_beside_the_tone_is_no_leakage(offset, spur_peak, expected):
    count, cycles = 1024, 67
    result = spectrum.analyse(
        tone_and_spur(count, cycles, lambda n: spur_peak * np.sin(2 * np.pi * (cycles + offset) * n / count)), cycles)
    assert result.spur_bin == cycles + offset
    assert result.sfdr_db == pytest.approx(expected, abs=0.01)
    assert result.sndr_db == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("spur_bin", [28, 30])
def test_spur_beside_the_tone_of_a_short_capture(spur_bin):
    count, cycles = 64, 29
    result = spectrum.analyse(
        tone_and_spur(count, cycles, lambda n: 40.0 * np.sin(2 * np.pi * spur_bin * n / count)), cycles)
    assert (result.spur_bin, round(result.sfdr_db, 2)) == (spur_bin, 20.0)


def test_spur_beside_a_tone_next_to_nyquist_is_refused():
    # bin 32 is Nyquist, so bins 29 and 30 alone judge the leakage
    count, cycles = 64, 31
    samples = tone_and_spur(count, cycles, lambda n: 40.0 * np.sin(2 * np.pi * 30 * n / count))
    with pytest.raises(spectrum.SpectrumError, match="off the FFT grid"):
        spectrum.analyse(samples, cycles)


@pytest.mark.parametrize("count, cycles, offset", [(1024, 67, 0.05), (1024, 67, -0.05), (64, 31, 0.05),
                                                   (64, 31, -0.3), (64, 1, 0.05)])
def test_tone_slightly_off_the_grid_is_refused(count, cycles, offset):
    samples = 512 + 400 * np.sin(2 * np.pi * (cycles + offset) * np.arange(count) / count + 0.3)
    with pytest.raises(spectrum.SpectrumError, match="off the FFT grid"):
        spectrum.analyse(samples, cycles)


def test_held_levels_in_volts():
    count, cycles = 64, 31
    phases = 2 * np.pi * cycles * np.arange(count) / count + 0.3
    levels = 0.85 * np.sin(phases) + 0.85e-3 * np.sin(3 * phases)
    result = spectrum.analyse_levels(levels, cycles, 0.9)
    assert result.sfdr_db == pytest.approx(60.0, abs=0.01)
    assert result.signal_dbfs == pytest.approx(20 * math.log10(0.85 / 0.9), abs=0.01)
    # the third harmonic of bin 31 folds to bin 29 of 64
    assert result.spur_bin == 29
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse_levels(levels, cycles, 0)


def test_coherent_cycles_are_coprime_and_near():
    assert spectrum.coherent_cycles(1024, 0.1) == 103
    assert math.gcd(spectrum.coherent_cycles(1000, 0.25), 1000) == 1
    assert spectrum.coherent_cycles(1024, 0.25) in (255, 257)


# ------------------------------------------------------------------------------
# Refused captures
# ------------------------------------------------------------------------------

def test_tone_off_the_grid_is_refused():
    count = 1024
    samples = 512 + 400 * np.sin(2 * np.pi * 67.4 * np.arange(count) / count)
    with pytest.raises(spectrum.SpectrumError, match="off the FFT grid"):
        spectrum.analyse(samples, 67)


def test_tone_in_another_bin_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="bin"):
        spectrum.analyse(quantized_sine(1024, 67), 69)


@pytest.mark.parametrize("cycles", [0, 512, 600, 64, 67.0, "67", True])
def test_bad_period_count_is_refused(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(quantized_sine(1024, 67), cycles)


@pytest.mark.parametrize("codes", [
    [],
    [512] * 10,
    [[512] * 64, [512] * 64],
    list(quantized_sine(1024, 67)[:-1]) + [float("nan")],
    list(quantized_sine(1024, 67)[:-1]) + [1024],
    list(quantized_sine(1024, 67)[:-1]) + ["x"],
    [512] * 1024,
])
def test_garbled_capture_is_refused(codes):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(codes, 67)


def test_capture_file_round_trip(tmp_path):
    codes = quantized_sine(1024, 67)
    spectrum.write_capture(tmp_path / "capture.txt", codes, 67)
    read, cycles = spectrum.read_capture(tmp_path / "capture.txt")
    assert cycles == 67 and read == list(codes)


def test_missing_capture_file_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no capture"):
        spectrum.read_capture(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "67\n1\n2\n", "cycles x\n1\n", "cycles 67\n1\n2.5\n", "cycles 67\n1\nnan\n"])
def test_garbled_capture_file_fails(tmp_path, text):
    (tmp_path / "capture.txt").write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_capture(tmp_path / "capture.txt")
