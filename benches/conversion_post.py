#!/usr/bin/env python3
import os
import sys
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from shatemp.edges import EdgeError, check_waveform, crossings, mean_period  # noqa: E402
from shatemp.errors import ErrorInputError, reading_error, worst_error  # noqa: E402
from shatemp.rawfile import RawFileError, read_raw  # noqa: E402
from shatemp.reading import Constants, ReadingError, temperature  # noqa: E402

RAW_NAME = "conversion.raw"
CAL_BLANK_CYCLES = 16  # after the first rising edge of cal_done
STEP_BLANK_CYCLES = 4  # after each SWAP change, before its half is counted
SYNC_CYCLES = 2  # the controller's counts lag the CCO edges by its synchroniser
COUNT_BITS = 15
LOW_FRACTION = 0.2  # logic levels as a fraction of VDD
HIGH_FRACTION = 0.8
SUPPLY_UP = 0.95  # share of the final supply

FAILURES = (RawFileError, EdgeError, ErrorInputError, ReadingError)


class PostError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    constants: Constants
    clock_period: float
    window_cycles: int

    def __post_init__(self):
        if not isinstance(self.clock_period, Real) or not self.clock_period > 0:
            raise PostError(f"clock period {self.clock_period!r} is not a positive number")
        if not isinstance(self.window_cycles, Integral) or self.window_cycles <= 0 or self.window_cycles % 2:
            raise PostError(f"window length {self.window_cycles!r} is not a positive even integer")
        if self.counted_cycles < 1:
            raise PostError(f"a half of {self.window_cycles // 2} cycles leaves nothing after its blank")

    @property
    def counted_cycles(self):
        """Cycles counted in each half, after its blank and before the synchroniser's lag."""
        return self.window_cycles // 2 - STEP_BLANK_CYCLES - SYNC_CYCLES


def load_bench():
    from shatemp import constants as generated

    try:
        values = {name: getattr(generated, name) for name in ("A", "B", "C2", "LAMBDA", "CLOCK_PERIOD", "WINDOW_CYCLES")}
    except AttributeError as error:
        raise PostError(f"shatemp/constants.py is incomplete: {error}") from None
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise PostError(f"shatemp/constants.py is still the placeholder ({', '.join(missing)} unset)")
    constants = Constants(a=values["A"], b=values["B"], c2=values["C2"], lam=values["LAMBDA"])
    return Bench(constants, values["CLOCK_PERIOD"], values["WINDOW_CYCLES"])


def required_vectors():
    names = ["time", "v(fp)", "v(fc)", "v(vdd)", "i(vmeas)", "v(cal)", "v(swap)", "v(cal_done)", "v(valid)"]
    for cco in ("p", "c"):
        names += [f"v(count_{cco}{bit})" for bit in range(COUNT_BITS)]
    return names


# LOGIC LEVELS
def logic_word(signals, prefix, width, at):
    time = signals["time"]
    supply = np.interp(at, time, signals["v(vdd)"])
    word = 0
    for bit in range(width):
        name = f"v({prefix}{bit})"
        fraction = np.interp(at, time, signals[name]) / supply
        if LOW_FRACTION < fraction < HIGH_FRACTION:
            raise PostError(f"{name} is at {fraction:.2f} VDD at {at:.4g} s, neither low nor high")
        word |= int(fraction >= 0.5) << bit
    return word


def mean_current(time, current, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.trapezoid(values, grid) / (stop - start))


# CHOPPED WINDOWS
@dataclass(frozen=True)
class Window:
    """One conversion window: the counted parts of its SWAP-low and SWAP-high halves."""
    closed: float  # SWAP falls and the next window starts
    low: tuple
    high: tuple


def windows(rises, falls, start, bench):
    """Windows whose halves were counted inside the conversion phase.

    A half is counted for counted_cycles and ends, as the controller sees it, the synchroniser's
    lag before the next SWAP change.
    """
    clock = bench.clock_period
    length = bench.counted_cycles * clock
    found = []
    for closed in falls:
        opened = rises[rises < closed]
        if opened.size == 0:
            continue
        rise = opened[-1]
        low = (rise - SYNC_CYCLES * clock - length, rise - SYNC_CYCLES * clock)
        high = (closed - SYNC_CYCLES * clock - length, closed - SYNC_CYCLES * clock)
        earlier = falls[falls < rise]
        # The first window's SWAP-low half starts exactly where the CAL blank ends.
        if low[0] < start - 0.1 * clock or (earlier.size and earlier[-1] + STEP_BLANK_CYCLES * clock > low[0] + 0.1 * clock):
            continue
        if high[0] < rise + STEP_BLANK_CYCLES * clock - 0.1 * clock:
            raise PostError(f"the half after SWAP rose at {rise:.4g} s is shorter than its blank and count")
        found.append(Window(float(closed), low, high))
    return found


def half_frequency(time, signal, part):
    return 1 / mean_period(time, signal, 0.0, *part)


# FIGURES
def figures(signals, die_temperature, bench):
    for name in required_vectors():
        if name not in signals:
            raise PostError(f"vector {name} is missing")
    time = signals["time"]
    for name in required_vectors()[1:]:
        check_waveform(time, signals[name])
    supply = signals["v(vdd)"]
    clock = bench.clock_period

    def above_half(name):
        return signals[name] - supply / 2

    # Logic levels mean nothing while the supply ramps, and the bridged outputs
    # pass through their unknown level there, so edges before it is up are ignored.
    powered = time[np.argmax(supply >= SUPPLY_UP * supply[-1])]
    done = crossings(time, above_half("v(cal_done)"), 0.0, "rising")
    done = done[done >= powered]
    if done.size == 0:
        raise PostError("cal_done never rises once the supply is up")
    start = done[0] + CAL_BLANK_CYCLES * clock
    stop = time[-1]
    if start >= stop:
        raise PostError(f"run ends at {stop:.4g} s, before the conversion phase at {start:.4g} s")

    phase = time >= start
    if np.min(supply[phase]) <= 0:
        raise PostError("v(vdd) is not positive in the conversion phase")
    if np.any(above_half("v(cal)")[phase] >= 0):
        raise PostError("cal is high during the conversion phase")

    swap = above_half("v(swap)")
    rises = crossings(time, swap, 0.0, "rising")
    falls = crossings(time, swap, 0.0, "falling")
    rises, falls = rises[rises >= done[0]], falls[falls >= done[0]]
    counted = windows(rises, falls, start, bench)
    if not counted:
        raise PostError("no whole chopped window in the conversion phase")

    # f(I_P) is read on FP with SWAP low and on FC with SWAP high, f(I_C) the other way.
    fp, fc = above_half("v(fp)"), above_half("v(fc)")
    f_p, f_c = [], []
    for window in counted:
        f_p.append((half_frequency(time, fp, window.low), half_frequency(time, fc, window.high)))
        f_c.append((half_frequency(time, fc, window.low), half_frequency(time, fp, window.high)))
    sum_p, sum_c = float(np.sum(f_p)), float(np.sum(f_c))
    mu = sum_p / (sum_p + bench.constants.lam * sum_c)
    error_c = reading_error([temperature(mu, bench.constants)], [die_temperature])

    # Counts are read half a clock after valid rises, when the word is stable, and belong to the
    # window that SWAP's last fall closed.
    valid = crossings(time, above_half("v(valid)"), 0.0, "rising")
    edges_per_hertz = 2 * bench.counted_cycles * clock
    differences = []
    for edge in valid:
        at = edge + clock / 2
        if edge < start or at > stop:
            continue
        closing = [index for index, window in enumerate(counted) if window.closed <= edge]
        if not closing or counted[closing[-1]].closed < falls[falls <= edge][-1]:
            continue
        index = closing[-1]
        differences.append(logic_word(signals, "count_p", COUNT_BITS, at) - edges_per_hertz * sum(f_p[index]))
        differences.append(logic_word(signals, "count_c", COUNT_BITS, at) - edges_per_hertz * sum(f_c[index]))
    if not differences:
        raise PostError("no valid pulse after a whole window")
    count_error = worst_error(differences)

    idd = mean_current(time, signals["i(vmeas)"], start, stop)
    if idd <= 0:
        raise PostError(f"mean of i(vmeas) is {idd:.4g} A, current into the IP must be positive")

    return {"error_c": error_c, "count_error": count_error, "idd_ua": idd * 1e6}


def die_temperature(environ):
    text = environ.get("SIGNOFF_TEMP")
    if text is None:
        raise PostError("SIGNOFF_TEMP is not set")
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_TEMP is not a number: {text!r}") from None
    if not np.isfinite(value):
        raise PostError(f"SIGNOFF_TEMP is not finite: {text!r}")
    return value


def main(environ=None, bench=None):
    environ = os.environ if environ is None else environ
    try:
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise PostError("SIGNOFF_DIR is not set")
        temperature_c = die_temperature(environ)
        signals = read_raw(Path(folder) / RAW_NAME, required_vectors())
        bench = load_bench() if bench is None else bench
        results = figures(signals, temperature_c, bench)
    except (PostError, *FAILURES) as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
