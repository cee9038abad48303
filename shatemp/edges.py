from numbers import Real

import numpy as np


class EdgeError(ValueError):
    pass


EDGES = ("rising", "falling", "both")


def check_waveform(time, signal):
    """Return time and signal as float arrays, or raise EdgeError."""
    try:
        time = np.asarray(time, dtype=float)
        signal = np.asarray(signal, dtype=float)
    except (TypeError, ValueError):
        raise EdgeError("time or signal is not numeric") from None
    if time.ndim != 1 or signal.shape != time.shape:
        raise EdgeError(f"time {time.shape} and signal {signal.shape} are not matching 1-D arrays")
    if time.size < 2:
        raise EdgeError("waveform has fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EdgeError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise EdgeError("time does not increase")
    return time, signal


def crossings(time, signal, level, edge="rising"):
    """Times at which signal crosses level, linearly interpolated.

    A sample at or above level counts as high, so rising and falling
    crossings alternate even when a sample lands exactly on the level.
    """
    time, signal = check_waveform(time, signal)
    if edge not in EDGES:
        raise EdgeError(f"edge must be one of {EDGES}, not {edge!r}")
    if not isinstance(level, Real) or not np.isfinite(level):
        raise EdgeError(f"level {level!r} is not a finite number")

    high = signal >= level
    before, after = high[:-1], high[1:]
    if edge == "rising":
        index = np.flatnonzero(~before & after)
    elif edge == "falling":
        index = np.flatnonzero(before & ~after)
    else:
        index = np.flatnonzero(before != after)

    start, stop = signal[index], signal[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def _window(times, start, stop):
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise EdgeError(f"window {start} to {stop} is empty")
    return times[(times >= start) & (times < stop)]


def count_edges(time, signal, level, start, stop):
    """Number of rising and falling crossings in start <= t < stop."""
    return int(_window(crossings(time, signal, level, "both"), start, stop).size)


def mean_period(time, signal, level, start=-np.inf, stop=np.inf):
    """Mean period from the first to the last rising crossing in start <= t <= stop."""
    rising = crossings(time, signal, level, "rising")
    if np.isnan(start) or np.isnan(stop) or stop <= start:
        raise EdgeError(f"window {start} to {stop} is empty")
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 2:
        raise EdgeError(f"{rising.size} rising crossings in the window, two are needed")
    return float((rising[-1] - rising[0]) / (rising.size - 1))


def edge_ratio(time, signal_a, signal_b, level, start, stop):
    """Edge count of signal_a over that of signal_b, both edges counted."""
    count_a = count_edges(time, signal_a, level, start, stop)
    count_b = count_edges(time, signal_b, level, start, stop)
    if count_b == 0:
        raise EdgeError("second signal has no edges in the window")
    return count_a / count_b
