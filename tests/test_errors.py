import numpy as np
import pytest

from shatemp.errors import ErrorInputError, reading_error, worst_error


@pytest.mark.parametrize("errors", [[0.5, -2.0], [-2.0, 0.5], [2.0, -0.5], [-0.5, 2.0]])
def test_worst_of_unequal_errors(errors):
    assert worst_error(errors) == 2.0


def test_worst_is_magnitude():
    assert worst_error([-0.1, -0.3, -0.2]) == pytest.approx(0.3)
    assert worst_error(-1.5) == 1.5


def test_readings_against_true_values():
    assert reading_error([25.4, 124.0, -41.0], [25.0, 125.0, -40.0]) == pytest.approx(1.0)
    assert reading_error([-41.0, 124.0, 25.4], [-40.0, 125.0, 25.0]) == pytest.approx(1.0)
    assert reading_error([27.0, 29.5], [27.0, 27.0]) == pytest.approx(2.5)
    assert reading_error([29.5, 27.0], [27.0, 27.0]) == pytest.approx(2.5)


@pytest.mark.parametrize("errors", [[], [0.5, np.nan], [np.inf], [[0.5, 1.0]], ["x"], None, [0.5, [1.0, 2.0]]])
def test_garbled_errors_fail(errors):
    with pytest.raises(ErrorInputError):
        worst_error(errors)


@pytest.mark.parametrize(
    "readings, true_values",
    [([25.0, 26.0], [25.0]), ([], []), ([25.0], [np.nan]), ([np.nan], [25.0])],
)
def test_garbled_readings_fail(readings, true_values):
    with pytest.raises(ErrorInputError):
        reading_error(readings, true_values)
