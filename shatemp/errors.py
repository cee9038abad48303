import numpy as np


class ErrorInputError(ValueError):
    pass


def _values(values, label):
    try:
        array = np.atleast_1d(np.asarray(values, dtype=float))
    except (TypeError, ValueError):
        raise ErrorInputError(f"{label} are not numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise ErrorInputError(f"{label} is empty or not a flat list")
    if not np.all(np.isfinite(array)):
        raise ErrorInputError(f"{label} holds NaN or infinite values")
    return array


def worst_error(errors):
    """Largest magnitude among signed errors."""
    return float(np.max(np.abs(_values(errors, "errors"))))


def reading_error(readings, true_values):
    """Largest magnitude of reading minus true value, pair by pair."""
    readings = _values(readings, "readings")
    true_values = _values(true_values, "true values")
    if readings.size != true_values.size:
        raise ErrorInputError(f"{readings.size} readings against {true_values.size} true values")
    return worst_error(readings - true_values)
