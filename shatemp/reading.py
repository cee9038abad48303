from dataclasses import dataclass
import math
from numbers import Real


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


def temperature(mu, constants):
    return constants.a * mu + constants.b + constants.c2 * mu**2
