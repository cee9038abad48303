from dataclasses import dataclass
import math
from numbers import Integral, Real

DAC_STEP = 0.0025  # CCO_C mirror gain per DAC code; its frequency step is smaller and measured
DAC_CENTRE = 32
DAC_CODES = 64


class ReadingError(ValueError):
    pass


@dataclass(frozen=True)
class Constants:
    a: float
    b: float
    c2: float
    lam: float  # lambda pin over 64

    def __post_init__(self):
        for name in ("a", "b", "c2", "lam"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise ReadingError(f"constant {name} is not a finite number: {value!r}")
        if self.lam <= 0:
            raise ReadingError(f"lambda must be positive, not {self.lam}")


def _frequency(value, label):
    if not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise ReadingError(f"{label} is not a positive frequency: {value!r}")
    return float(value)


def untrimmed_frequency(f_c, code, step=DAC_STEP):
    """CCO_C frequency with the DAC's frequency step for the code divided out."""
    f_c = _frequency(f_c, "f_c")
    if isinstance(step, bool) or not isinstance(step, Real) or not 0 < step < 1 / DAC_CODES:
        raise ReadingError(f"DAC step {step!r} is not a small positive fraction")
    if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code < DAC_CODES:
        raise ReadingError(f"DAC code {code!r} is not an integer from 0 to {DAC_CODES - 1}")
    return f_c / (1 + (int(code) - DAC_CENTRE) * step)


def ratio(f_p, f_c, code, lam, step=DAC_STEP):
    """mu = f_p / (f_p + lam * f_c), with f_c untrimmed."""
    f_p = _frequency(f_p, "f_p")
    if not isinstance(lam, Real) or not math.isfinite(lam) or lam <= 0:
        raise ReadingError(f"lambda must be a positive number, not {lam!r}")
    return f_p / (f_p + lam * untrimmed_frequency(f_c, code, step))


def temperature(mu, constants):
    return constants.a * mu + constants.b + constants.c2 * mu**2


def reading(f_p, f_c, code, constants):
    """Temperature in C from the two CCO frequencies and the DAC code."""
    return temperature(ratio(f_p, f_c, code, constants.lam), constants)
