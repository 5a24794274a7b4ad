# ------------------------------------------------------------------------------
# spectrum.py   FFT, SNDR, SFDR and ENOB of a coherent capture
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Smallest capture, and the largest share of the tone's power that the two
# bins on the quieter side of the tone may hold. A coherent tone leaves only
# noise there, about 60 dB down. A tone off the grid leaks into both sides, a
# tenth of a bin off about 1% a side, while a spur sits on one side only.
MIN_SAMPLES = 64
LEAKAGE_LIMIT = 1e-3
LEAKAGE_BINS = 2


class SpectrumError(Exception):
    pass


@dataclass
class Analysis:
    sndr_db: float
    sfdr_db: float
    enob: float
    signal_dbfs: float
    tone_bin: int
    spur_bin: int
    power: np.ndarray


def analyse(codes, cycles, bits=10):
    """SNDR and SFDR of a coherent sine capture of codes, with no window.

    The tone must sit on FFT bin `cycles`, an integer number of input periods
    in the capture, coprime with its length. A tone off the grid is refused,
    not windowed, because its leakage would be counted as noise. The power
    spectrum is one-sided, in dB relative to a full-scale sine of `bits`.
    """
    return _analyse(_samples(codes, bits), cycles, (2 ** bits / 2) ** 2 / 2)


def analyse_levels(levels, cycles, full_scale):
    """As analyse, for analog levels (V) such as held top-plate differences,
    with dBFS relative to a sine of peak `full_scale` (V)."""
    if not full_scale > 0:
        raise SpectrumError("the full-scale peak must be positive")
    samples = _samples(levels, None)
    return _analyse(samples, cycles, full_scale ** 2 / 2)


def _analyse(samples, cycles, full_scale):
    count = samples.size
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise SpectrumError(f"the number of input periods must be an integer, not {cycles!r}")
    cycles = int(cycles)
    if not 0 < cycles < count // 2:
        raise SpectrumError(f"{cycles} input periods do not fit below Nyquist in {count} samples")
    if math.gcd(cycles, count) != 1:
        raise SpectrumError(f"{cycles} input periods share a factor with {count} samples")

    spectrum = np.fft.rfft(samples - samples.mean())
    power = 2 * np.abs(spectrum) ** 2 / count ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2

    peak = int(np.argmax(power[1:]) + 1)
    if peak != cycles:
        raise SpectrumError(f"the largest tone is in bin {peak}, not in bin {cycles}")
    signal = power[cycles]
    leakage = _leakage(power, cycles, count) / signal
    if leakage > LEAKAGE_LIMIT:
        raise SpectrumError(f"the tone leaks {leakage:.2g} of its power into the next bins; it is off the FFT grid")

    noise = power[1:].sum() - signal
    if noise <= 0:
        raise SpectrumError("the capture holds no noise or distortion at all")
    sndr_db = 10 * math.log10(signal / noise)

    # largest bin other than DC and the tone, Nyquist included
    others = power.copy()
    others[[0, cycles]] = 0
    spur = int(np.argmax(others))
    sfdr_db = 10 * math.log10(signal / others[spur])

    floor = np.finfo(float).tiny
    return Analysis(sndr_db=sndr_db, sfdr_db=sfdr_db, enob=(sndr_db - 1.76) / 6.02,
                    signal_dbfs=10 * math.log10(signal / full_scale), tone_bin=cycles, spur_bin=spur,
                    power=10 * np.log10(np.maximum(power, floor) / full_scale))


def _leakage(power, cycles, count):
    """Power in the bins on the quieter side of the tone.

    DC and Nyquist are left out, as the mean is removed and a tone's image
    can cancel it at Nyquist, so a tone next to either is judged on its
    other side alone.
    """
    sides = []
    for direction in (-1, 1):
        bins = [cycles + direction * step for step in range(1, LEAKAGE_BINS + 1)]
        bins = [index for index in bins if 0 < index < power.size and 2 * index != count]
        if bins:
            sides.append(power[bins].sum())
    return min(sides)


def coherent_cycles(count, fraction):
    """Odd number of input periods coprime with `count`, nearest to fraction * count."""
    if count < MIN_SAMPLES or not 0 < fraction < 0.5:
        raise SpectrumError("need at least 64 samples and a tone below Nyquist")
    target = fraction * count
    candidates = [n for n in range(1, count // 2) if math.gcd(n, count) == 1]
    return min(candidates, key=lambda n: (abs(n - target), n))


# ------------------------------------------------------------------------------
# Capture files
# ------------------------------------------------------------------------------

# One line "cycles N", then one code a line.

def write_capture(path, codes, cycles):
    lines = [f"cycles {int(cycles)}"] + [str(int(code)) for code in codes]
    Path(path).write_text("\n".join(lines) + "\n")


def read_capture(path):
    """(codes, cycles) of a capture file; a missing or garbled file raises."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise SpectrumError(f"no capture: {error}") from None
    words = lines[0].split()
    if len(words) != 2 or words[0] != "cycles" or not words[1].isdigit():
        raise SpectrumError(f"{path}: the first line must be 'cycles N'")
    codes = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            codes.append(int(line))
        except ValueError:
            raise SpectrumError(f"{path}, line {number}: not a code: {line[:40]!r}") from None
    return codes, int(words[1])


def _samples(codes, bits):
    try:
        samples = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the capture holds something that is not a number") from None
    if samples.ndim != 1:
        raise SpectrumError("the capture must be one list of samples")
    if samples.size < MIN_SAMPLES:
        raise SpectrumError(f"{samples.size} samples; at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the capture holds a sample that is not finite")
    if bits is not None and (samples.min() < -0.5 or samples.max() > 2 ** bits - 0.5):
        raise SpectrumError(f"the capture holds a sample outside the {bits}-bit range")
    return samples
