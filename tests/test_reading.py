import numpy as np
import pytest

from shatemp.reading import Constants, ReadingError, ratio, reading, temperature, untrimmed_frequency

CONSTANTS = Constants(a=300.0, b=-100.0, c2=8.0, lam=1.0)


def test_untrimmed_frequency_with_measured_step():
    assert untrimmed_frequency(2.042e6, 42, step=0.0021) == pytest.approx(2.0e6, rel=1e-12)
    assert untrimmed_frequency(1.958e6, 22, step=0.0021) == pytest.approx(2.0e6, rel=1e-12)
    for step in (0, -0.0021, 0.05, True, "0.0021"):
        with pytest.raises(ReadingError):
            untrimmed_frequency(2.0e6, 40, step=step)


def test_untrimmed_frequency():
    assert untrimmed_frequency(2.1e6, 52) == pytest.approx(2.0e6, rel=1e-12)
    assert untrimmed_frequency(1.9e6, 12) == pytest.approx(2.0e6, rel=1e-12)
    assert untrimmed_frequency(1.6e6, 32) == 1.6e6
    assert untrimmed_frequency(1.6e6, np.int64(32)) == 1.6e6


def test_ratio():
    assert ratio(2.0e6, 1.6e6, 32, 1.5) == pytest.approx(5 / 11, rel=1e-12)
    assert ratio(1.6e6, 2.0e6, 32, 1.5) == pytest.approx(1.6 / 4.6, rel=1e-12)
    assert ratio(1.0e6, 2.1e6, 52, 0.5) == pytest.approx(0.5, rel=1e-12)


def test_temperature():
    assert temperature(0.5, CONSTANTS) == pytest.approx(52.0, rel=1e-12)
    assert temperature(0.25, CONSTANTS) == pytest.approx(-24.5, rel=1e-12)


def test_reading():
    # mu = 2 / (2 + 1.9 / 0.95) = 0.5, so T = 150 - 100 + 2
    assert reading(2.0e6, 1.9e6, 12, CONSTANTS) == pytest.approx(52.0, rel=1e-12)
    # mu = 1 / (1 + 3) = 0.25, so T = 75 - 100 + 0.5
    assert reading(1.0e6, 3.0e6, 32, CONSTANTS) == pytest.approx(-24.5, rel=1e-12)
    assert reading(3.0e6, 1.0e6, 32, CONSTANTS) == pytest.approx(129.5, rel=1e-12)


@pytest.mark.parametrize(
    "f_p, f_c, code",
    [(0.0, 1e6, 32), (1e6, -1e6, 32), (np.nan, 1e6, 32), (1e6, 1e6, 64), (1e6, 1e6, -1),
     (1e6, 1e6, 32.0), (1e6, 1e6, True), (None, 1e6, 32)],
)
def test_bad_inputs_fail(f_p, f_c, code):
    with pytest.raises(ReadingError):
        reading(f_p, f_c, code, CONSTANTS)


@pytest.mark.parametrize("field", ["a", "b", "c2", "lam"])
def test_bad_constants_fail(field):
    values = {"a": 300.0, "b": -100.0, "c2": 8.0, "lam": 1.0}
    for bad in (None, np.nan, "1.0"):
        with pytest.raises(ReadingError):
            Constants(**{**values, field: bad})
    with pytest.raises(ReadingError):
        Constants(**{**values, "lam": 0.0})
