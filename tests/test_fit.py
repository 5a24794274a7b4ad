# ------------------------------------------------------------------------------
# test_fit.py   straight-line fit on known lines
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from zansar import fit

INPUTS = [-2.0, -1.0, 0.0, 1.0, 2.0]
# orthogonal to a constant and to the inputs, so the fit leaves it whole
PATTERN = np.array([1.0, -2.0, 0.0, 2.0, -1.0])


def test_exact_line():
    slope, intercept, residuals = fit.straight_line(INPUTS, [10 * x + 512 for x in INPUTS])
    assert slope == pytest.approx(10)
    assert intercept == pytest.approx(512)
    assert np.max(np.abs(residuals)) == pytest.approx(0, abs=1e-9)


def test_negative_slope_keeps_its_sign():
    slope, intercept, _ = fit.straight_line(INPUTS, [-10 * x + 512 for x in INPUTS])
    assert slope == pytest.approx(-10)
    assert intercept == pytest.approx(512)


def test_known_residuals_and_factor_of_two():
    codes = [10 * x + 512 + r for x, r in zip(INPUTS, PATTERN)]
    assert fit.straight_line(INPUTS, codes)[2] == pytest.approx(PATTERN)
    doubled = [10 * x + 512 + 2 * r for x, r in zip(INPUTS, PATTERN)]
    assert fit.straight_line(INPUTS, doubled)[2] == pytest.approx(2 * PATTERN)


@pytest.mark.parametrize("pattern", [PATTERN[::-1], -PATTERN])
def test_residuals_keep_their_order_and_sign(pattern):
    codes = [10 * x + 512 + r for x, r in zip(INPUTS, pattern)]
    assert fit.straight_line(INPUTS, codes)[2] == pytest.approx(pattern)


@pytest.mark.parametrize("inputs, codes", [
    ([0.0, 1.0], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0, 1.0, float("nan")], [1.0, 2.0, 3.0]),
    ([1.0, 1.0, 1.0], [1.0, 2.0, 3.0]),
    ([], []),
])
def test_bad_inputs_fail(inputs, codes):
    with pytest.raises(ValueError):
        fit.straight_line(inputs, codes)
