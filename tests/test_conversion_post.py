import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shatemp import constants as generated
from shatemp.reading import Constants

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "conversion_post.py"

specification = importlib.util.spec_from_file_location("conversion_post", SCRIPT)
post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(post)

VDD = 1.1
EDGE = 1e-9
STOP = 130e-6
CAL_DONE = 10e-6
START = CAL_DONE + EDGE / 2 + 16e-6
BENCH = post.Bench(Constants(a=300.0, b=-100.0, c2=8.0, lam=1.25), clock_period=1e-6, window_cycles=32)

# Chopped windows of 32 cycles: SWAP rises halfway and falls at the end. Each half is counted for
# its last 10 cycles but 2, after a blank of 4 that runs at a wrong frequency here, so a blank read
# by mistake shows. The first window's SWAP-low half is counted from the end of the CAL blank on.
RISES = [38e-6, 70e-6, 102e-6]
FALLS = [54e-6, 86e-6, 118e-6]
F_IP = 2.0e6  # on CCO_P; CCO_C is 4 % slower
F_IC = 1.6e6
GAIN_C = 0.96
BLANK_FREQUENCY = 3.0e6
TRUE_READING = 52.0  # ratio (2 + 1.92) / (1.536 + 1.6) = 1.25, mu = 0.5, T = 150 - 100 + 8 * 0.25

# Valid pulses with the counts that follow them. The first is before the conversion phase and
# the last is too close to the end to be sampled. Expected counts are 20 us times 3.92 and 3.136 MHz.
VALID_TIMES = [16.2e-6, 72.2e-6, 104.2e-6, 129.8e-6]
COUNTS_P = [0, 78, 79, 0]
COUNTS_C = [0, 63, 62, 0]
COUNT_ERROR = 0.72


# SYNTHETIC RAW FILE
def write_raw(path, vectors):
    names = list(vectors)
    data = np.column_stack([vectors[name] for name in names])
    lines = ["Title: synthetic conversion run written by tests/test_conversion_post.py",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes())


def square(segments):
    corners = [(0.0, 0.0)]
    for begin, end, frequency in segments:
        period = 1 / frequency
        for rise in np.arange(begin, end - period, period):
            fall = rise + period / 2
            corners += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    corners.append((STOP, 0.0))
    return corners


def steps(changes, initial=0.0):
    corners = [(0.0, initial)]
    for time, value in changes:
        if time + EDGE >= STOP:
            break
        corners += [(time, corners[-1][1]), (time + EDGE, value)]
    corners.append((STOP, corners[-1][1]))
    return corners


def bit_steps(times, words, bit):
    return steps([(time, VDD * ((word >> bit) & 1)) for time, word in zip(times, words)])


def chopped(low, high):
    """Square-wave segments of a CCO at frequency low with SWAP low and high with SWAP high."""
    segments = [(0.1e-6, 24e-6, 2.1e6), (24e-6, RISES[0], low)]
    changes = sorted([(time, high) for time in RISES] + [(time, low) for time in FALLS])
    for (time, frequency), (following, _) in zip(changes, changes[1:] + [(STOP, None)]):
        segments += [(time, time + 3e-6, BLANK_FREQUENCY), (time + 3e-6, following, frequency)]
    return square(segments)


def conversion_run(valid_times=VALID_TIMES, current_sign=1.0, ramp_glitch=False, swap=True):
    corners = {
        "v(fp)": chopped(F_IP, F_IC),
        "v(fc)": chopped(GAIN_C * F_IC, GAIN_C * F_IP),
        "v(vdd)": [(0.0, 0.0), (1e-6, VDD), (STOP, VDD)],
        "i(vmeas)": steps([(25e-6, 10e-6), (40e-6, 14e-6)], initial=30e-6),
        "v(cal)": steps([(2e-6, VDD), (CAL_DONE, 0.0)]),
        "v(swap)": steps(sorted([(time, VDD) for time in RISES] + [(time, 0.0) for time in FALLS]) if swap else []),
        "v(cal_done)": steps(([(0.2e-6, VDD / 2), (0.4e-6, 0.0)] if ramp_glitch else []) + [(CAL_DONE, VDD)]),
        "v(valid)": steps([change for time in valid_times
                           for change in ((time, VDD), (time + 1e-6, 0.0))]),
    }
    for bit in range(15):
        delayed = [time + 2e-9 for time in VALID_TIMES]
        corners[f"v(count_p{bit})"] = bit_steps(delayed, COUNTS_P, bit)
        corners[f"v(count_c{bit})"] = bit_steps(delayed, COUNTS_C, bit)

    # Uneven grid that holds every corner, denser early in the conversion
    # phase, so a plain sample mean of the current would be wrong.
    generator = np.random.default_rng(11)
    grid = [generator.uniform(0.0, STOP, 1000), generator.uniform(START, 40e-6, 1000)]
    grid += [np.array(points)[:, 0] for points in corners.values()]
    time = np.unique(np.concatenate(grid))
    vectors = {"time": time}
    for name, points in corners.items():
        points = np.array(points)
        vectors[name] = np.interp(time, points[:, 0], points[:, 1])
    vectors["i(vmeas)"] *= current_sign
    return vectors


def expected_idd_ua():
    charge = 10 * (40e-6 - START) + 12 * EDGE + 14 * (STOP - 40e-6 - EDGE)
    return charge / (STOP - START)


@pytest.fixture
def run_folder(tmp_path):
    write_raw(tmp_path / "conversion.raw", conversion_run())
    return tmp_path


def environment(folder, temperature):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": str(temperature)}


# FIGURES
@pytest.mark.parametrize("temperature", [TRUE_READING + 0.75, TRUE_READING - 0.75])
def test_figures(run_folder, temperature):
    signals = post.read_raw(run_folder / "conversion.raw", post.required_vectors())
    results = post.figures(signals, temperature, BENCH)
    assert list(results) == ["error_c", "count_error", "idd_ua"]
    assert results["error_c"] == pytest.approx(0.75, abs=1e-9)
    assert results["count_error"] == pytest.approx(COUNT_ERROR, abs=1e-9)
    assert results["idd_ua"] == pytest.approx(expected_idd_ua(), rel=1e-9)


def test_printed_lines(run_folder, capsys):
    assert post.main(environment(run_folder, 50.0), BENCH) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["error_c", "count_error", "idd_ua"]
    values = [float(line.split(" = ")[1]) for line in lines]
    assert values == pytest.approx([2.0, COUNT_ERROR, expected_idd_ua()], abs=1e-6)


# FAILURES
def failure(folder, capsys):
    assert post.main(environment(folder, 25.0), BENCH) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    return captured.err


def test_missing_raw_file_fails(tmp_path, capsys):
    assert "cannot read" in failure(tmp_path, capsys)


def test_script_fails_without_raw_file(tmp_path):
    environ = {**os.environ, **environment(tmp_path, 25.0)}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environ,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "conversion.raw" in result.stderr


@pytest.mark.parametrize("valid_times", [[], [16.2e-6]])
def test_no_valid_pulse_after_a_window_fails(tmp_path, capsys, valid_times):
    write_raw(tmp_path / "conversion.raw", conversion_run(valid_times=valid_times))
    assert "valid pulse" in failure(tmp_path, capsys)


def test_first_window_alone(tmp_path):
    # Counts 78 and 63 against 78.4 and 62.72 expected.
    write_raw(tmp_path / "conversion.raw", conversion_run(valid_times=[16.2e-6, 72.2e-6]))
    signals = post.read_raw(tmp_path / "conversion.raw", post.required_vectors())
    results = post.figures(signals, TRUE_READING, BENCH)
    assert results["count_error"] == pytest.approx(0.4, abs=1e-9)
    assert results["error_c"] == pytest.approx(0.0, abs=1e-9)


def test_negative_current_fails(tmp_path, capsys):
    write_raw(tmp_path / "conversion.raw", conversion_run(current_sign=-1.0))
    assert "i(vmeas)" in failure(tmp_path, capsys)


def test_missing_vector_fails(tmp_path, capsys):
    vectors = conversion_run()
    del vectors["v(count_c14)"]
    write_raw(tmp_path / "conversion.raw", vectors)
    assert "v(count_c14)" in failure(tmp_path, capsys)


def test_cal_high_in_conversion_fails(tmp_path, capsys):
    vectors = conversion_run()
    vectors["v(cal)"] = np.full_like(vectors["time"], VDD)
    write_raw(tmp_path / "conversion.raw", vectors)
    assert "cal is high" in failure(tmp_path, capsys)


def test_undecided_bit_fails(tmp_path, capsys):
    vectors = conversion_run()
    vectors["v(count_p3)"] = np.full_like(vectors["time"], VDD / 2)
    write_raw(tmp_path / "conversion.raw", vectors)
    assert "neither low nor high" in failure(tmp_path, capsys)


def test_run_without_swap_fails(tmp_path, capsys):
    write_raw(tmp_path / "conversion.raw", conversion_run(swap=False))
    assert "no whole chopped window" in failure(tmp_path, capsys)


def test_halves_read_by_current(run_folder):
    # Read without the exchange, FP alone would give 2.0 and 1.6 MHz and a ratio of 1.125.
    signals = post.read_raw(run_folder / "conversion.raw", post.required_vectors())
    found = post.windows(np.array(RISES), np.array(FALLS), START, BENCH)
    assert [window.closed for window in found] == FALLS
    assert found[0].low == pytest.approx((26e-6, 36e-6)) and found[0].high == pytest.approx((42e-6, 52e-6))
    above = signals["v(fc)"] - VDD / 2
    assert post.half_frequency(signals["time"], above, found[1].high) == pytest.approx(GAIN_C * F_IP)


def test_window_counted_inside_cal_blank_is_dropped():
    found = post.windows(np.array(RISES), np.array(FALLS), START + 1e-6, BENCH)
    assert [window.closed for window in found] == FALLS[1:]


def test_supply_lost_in_conversion_fails(tmp_path, capsys):
    vectors = conversion_run()
    vectors["v(vdd)"][vectors["time"] > 50e-6] = 0.0
    write_raw(tmp_path / "conversion.raw", vectors)
    assert "v(vdd)" in failure(tmp_path, capsys)


def test_nan_in_run_fails(tmp_path, capsys):
    vectors = conversion_run()
    vectors["v(fc)"][100] = np.nan
    write_raw(tmp_path / "conversion.raw", vectors)
    assert "NaN" in failure(tmp_path, capsys)


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_TEMP": "25"}, {"SIGNOFF_DIR": "."},
                                     {"SIGNOFF_DIR": ".", "SIGNOFF_TEMP": "warm"}])
def test_bad_environment_fails(environ, capsys):
    assert post.main(environ, BENCH) == 1
    assert "SIGNOFF_" in capsys.readouterr().err


def test_placeholder_constants_fail(monkeypatch):
    monkeypatch.setattr(generated, "LAMBDA", None)
    with pytest.raises(post.PostError, match="placeholder"):
        post.load_bench()


def test_generated_constants_load(monkeypatch):
    values = {"A": 310.0, "B": -95.0, "C2": 6.0, "LAMBDA": 1.125, "CLOCK_PERIOD": 1e-6, "WINDOW_CYCLES": 64}
    for name, value in values.items():
        monkeypatch.setattr(generated, name, value)
    bench = post.load_bench()
    assert bench == post.Bench(Constants(a=310.0, b=-95.0, c2=6.0, lam=1.125), 1e-6, 64)
    assert bench.counted_cycles == 26


def test_glitch_during_supply_ramp_is_ignored(tmp_path):
    # The bridged outputs pass their unknown level while the supply ramps. A phase counted from
    # the glitch would start 10 us early, where the supply current is still 30 uA.
    clean = tmp_path / "clean.raw"
    glitch = tmp_path / "glitch.raw"
    write_raw(clean, conversion_run())
    write_raw(glitch, conversion_run(ramp_glitch=True))
    expected = post.figures(post.read_raw(clean, post.required_vectors()), TRUE_READING, BENCH)
    assert expected["idd_ua"] == pytest.approx(expected_idd_ua(), rel=1e-9)
    assert post.figures(post.read_raw(glitch, post.required_vectors()), TRUE_READING, BENCH) == pytest.approx(expected)
