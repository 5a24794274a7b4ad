# ------------------------------------------------------------------------------
# capture.py   codes from simulated converter waveforms
# ------------------------------------------------------------------------------

import re

import numpy as np

HIGH_FRACTION = 0.8
LOW_FRACTION = 0.2


class CaptureError(ValueError):
    """The waveforms do not give a clean set of codes."""


def read_table(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time axis and a dictionary of vectors keyed by lower-case
    name, with v() and any instance path taken off (v(xdut.sample) is sample).
    """
    with open(path) as stream:
        header = stream.readline().split()
        if len(header) < 2 or header[0].lower() != "time":
            raise CaptureError(f"{path}: the first line must name time and the vectors")
        body = stream.read()
        if not body.strip():
            raise CaptureError(f"{path}: holds no data")
        try:
            data = np.loadtxt(body.splitlines(), ndmin=2)
        except ValueError as error:
            raise CaptureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise CaptureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise CaptureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise CaptureError(f"{path}: time runs backwards")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()).split(".")[-1] for name in header]
    if len(set(names)) != len(names):
        raise CaptureError(f"{path}: two vectors share a name")
    return time, {name: data[:, column] for column, name in enumerate(names) if column}


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level, interpolated linearly."""
    above = signal > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = signal[edges], signal[edges + 1]
    return time[edges] + (level - start) / (stop - start) * (time[edges + 1] - time[edges])


def logic_level(value, vdd):
    """1 or 0 for a settled logic voltage; an undefined level is an error."""
    if value >= HIGH_FRACTION * vdd:
        return 1
    if value <= LOW_FRACTION * vdd:
        return 0
    raise CaptureError(f"logic level {value:.3f} V is undefined at VDD {vdd:.3f} V")


def codes(time, bits, ready, vdd, delay):
    """Codes read from the bits, most significant first, a fixed delay after each rising edge of ready."""
    if not bits:
        raise CaptureError("no bits to read")
    if delay <= 0:
        raise CaptureError("the read delay must be positive")
    found = []
    for edge in crossings(time, ready, vdd / 2):
        instant = edge + delay
        if instant > time[-1]:
            raise CaptureError(f"the run ends before the code after {edge:.4g} s can be read")
        value = 0
        for bit in bits:
            value = 2 * value + logic_level(np.interp(instant, time, bit), vdd)
        found.append((edge, value))
    return found


def sampled_inputs(time, sample, differential, vdd, edges):
    """The differential input at the last falling edge of sample before each given edge."""
    falls = crossings(time, sample, vdd / 2, rising=False)
    inputs = []
    for edge in edges:
        earlier = falls[falls < edge]
        if not earlier.size:
            raise CaptureError(f"no sampling edge comes before the code at {edge:.4g} s")
        inputs.append(float(np.interp(earlier[-1], time, differential)))
    return inputs
