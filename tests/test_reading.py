import numpy as np
import pytest

from shatemp.reading import Constants, ReadingError, temperature

CONSTANTS = Constants(a=300.0, b=-100.0, c2=8.0, lam=1.0)


def test_temperature():
    assert temperature(0.5, CONSTANTS) == pytest.approx(52.0, rel=1e-12)
    assert temperature(0.25, CONSTANTS) == pytest.approx(-24.5, rel=1e-12)


@pytest.mark.parametrize("field", ["a", "b", "c2", "lam"])
def test_bad_constants_fail(field):
    values = {"a": 300.0, "b": -100.0, "c2": 8.0, "lam": 1.0}
    for bad in (None, np.nan, "1.0"):
        with pytest.raises(ReadingError):
            Constants(**{**values, field: bad})
    with pytest.raises(ReadingError):
        Constants(**{**values, "lam": 0.0})
