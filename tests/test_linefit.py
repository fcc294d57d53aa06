import numpy as np
import pytest

from schedinterp.linefit import fit_line, full_scale, line_error


def test_exact_line_has_no_error():
    inputs = np.linspace(-0.9, 0.9, 12)
    codes = 256 + 255.5 * inputs
    slope, intercept = fit_line(inputs, codes)
    assert slope == pytest.approx(255.5)
    assert intercept == pytest.approx(256)
    assert line_error(inputs, codes) == pytest.approx(0, abs=1e-9)


def test_full_scale_of_a_2v_converter():
    inputs = np.linspace(-0.9, 0.9, 12)
    codes = 256 + 256 * inputs
    # a factor of 2 in the slope or its sign would show here
    assert full_scale(inputs, codes) == pytest.approx(2.0)
    with pytest.raises(ValueError, match="inverted"):
        full_scale(inputs, 256 - 256 * inputs)


@pytest.mark.parametrize("bump", [1.0, -1.0])
def test_worst_point_either_sign(bump):
    # fit of (0, 0), (1, bump), (2, 0) is flat at bump / 3, so the middle point is off by 2/3
    assert line_error([0, 1, 2], [0, bump, 0]) == pytest.approx(2 / 3)


def test_worst_point_in_either_order():
    inputs = [-1.0, -0.5, 0.0, 0.5, 1.0]
    codes = [0.0, 0.0, 3.0, 0.0, 0.0]
    forward = line_error(inputs, codes)
    assert line_error(inputs[::-1], codes[::-1]) == pytest.approx(forward)
    assert forward == pytest.approx(3.0 - 3.0 / 5)


@pytest.mark.parametrize("inputs, codes, message", [
    ([0, 1], [0, 1], "at least 3"),
    ([0, 1, 2], [0, 1], "same length"),
    ([0, 1, float("nan")], [0, 1, 2], "finite"),
    ([1, 1, 1], [0, 1, 2], "all inputs are equal"),
])
def test_bad_input_fails(inputs, codes, message):
    with pytest.raises(ValueError, match=message):
        line_error(inputs, codes)
