import os
import stat

import numpy as np
import pytest

from shatemp import model
from shatemp.model import ModelError

GAIN = 2.0e12  # Hz per A
DAC_STEP = 0.0025


def linear_pair(mismatch):
    """CCO_P and CCO_C linear in I; CCO_C off by mismatch at code 32 and trimmed 0.25 % a code."""
    def frequency_p(current):
        return GAIN * np.asarray(current)

    def frequency_c(current, code=32):
        return GAIN * (1 + mismatch) * (1 + (code - 32) * DAC_STEP) * np.asarray(current)
    return frequency_p, frequency_c


# COUNTS
def test_counts_both_edges():
    assert model.counts(2.0e6, 256) == pytest.approx(1024)
    assert model.counts(2.0e6, 256, 0.0) == 1024
    assert model.counts(2.0e6, 256, 0.999) == 1024
    assert model.counts(2.001e6, 256, 0.5) == 1025


def test_quantization_vanishes_on_whole_counts():
    generator = np.random.default_rng(3)
    whole = [np.array([500 / (2 * 494e-6)])] * 4
    assert model.quantization_rms(whole, generator)[0] == 0.0
    half = [np.array([500.5 / (2 * 494e-6)])] * 4
    assert model.quantization_rms(half, generator)[0] > 0.01


# SEARCH
@pytest.mark.parametrize("mismatch, code", [(-0.01, 36), (0.02, 24), (0.0, 32), (-0.05, 53)])
def test_search_reaches_the_match(mismatch, code):
    frequency_p, frequency_c = linear_pair(mismatch)
    copies = [(1.0e-6, 1.0e-6), (1.0e-6, 1.0e-6)]
    assert model.search(frequency_p, frequency_c, copies, np.random.default_rng(7)) == code


def test_search_cancels_the_copies():
    frequency_p, frequency_c = linear_pair(0.0)
    exchanged = [(1.0e-6, 1.01e-6), (1.01e-6, 1.0e-6)]
    assert model.search(frequency_p, frequency_c, exchanged, np.random.default_rng(7)) == 32
    held = [(1.0e-6, 1.01e-6), (1.0e-6, 1.01e-6)]
    assert model.search(frequency_p, frequency_c, held, np.random.default_rng(7)) == 28


# CHOPPED CONVERSION
def test_chopping_cancels_cco_mismatch():
    halves = ((0.9e-6, 1.1e-6), (0.9e-6, 1.1e-6))
    lam = model.reading_constants().lam
    expected = 0.9 / (0.9 + lam * 1.1)
    for mismatch in (0.0, 0.05, -0.05):
        frequency_p, frequency_c = linear_pair(mismatch)
        assert model.chopped_ratio(frequency_p, frequency_c, halves) == pytest.approx(expected, rel=1e-12)


def test_chopping_sums_by_current():
    frequency_p, frequency_c = linear_pair(0.05)
    halves = ((0.9e-6, 1.1e-6), (1.0e-6, 1.0e-6))
    lam = model.reading_constants().lam
    count_p = 0.9 + 1.05 * 1.0
    count_c = 1.05 * 1.1 + 1.0
    assert model.chopped_ratio(frequency_p, frequency_c, halves) == pytest.approx(count_p / (count_p + lam * count_c), rel=1e-12)


def test_quantized_conversion_stays_near():
    frequency_p, frequency_c = linear_pair(0.02)
    halves = ((0.9e-6, 1.1e-6), (0.9e-6, 1.1e-6))
    exact = model.chopped_ratio(frequency_p, frequency_c, halves)
    counted = model.chopped_ratio(frequency_p, frequency_c, halves, np.random.default_rng(5))
    assert counted != exact
    assert counted == pytest.approx(exact, abs=1e-3)


# TRIM
@pytest.mark.parametrize("codes", [[128, 150], [150, 128], [100, 128, 150]])
def test_trim_on_a_known_line(codes):
    readings = [25 + 0.2 * (code - 140.3) for code in codes]
    code, step = model.nearest_trim(codes, readings)
    assert code == 140
    assert step == pytest.approx(0.2)


def test_trim_needs_a_step():
    with pytest.raises(ModelError):
        model.nearest_trim([128], [24.0])
    with pytest.raises(ModelError):
        model.nearest_trim([128, 140], [24.0, 24.0])


# WORST ERROR
@pytest.mark.parametrize("errors, expected", [([0.5, -2.0], -2.0), ([-2.0, 0.5], -2.0), ([2.0, -0.5], 2.0), ([-0.5, 2.0], 2.0)])
def test_worst_in_either_order(errors, expected):
    assert model.worst(errors) == expected


@pytest.mark.parametrize("errors", [[], [0.5, np.nan], [np.inf]])
def test_worst_of_nothing_fails(errors):
    with pytest.raises(ModelError):
        model.worst(errors)


# CURRENTS BY NAME
def front_state(into_p, into_c):
    values = np.linspace(0.3, 0.2, model.TEMPERATURES.size)
    return model.FrontState(0, 0, 128, np.asarray(into_p), np.asarray(into_c), values, values, {})


def test_currents_taken_by_name():
    rising = np.linspace(0.7e-6, 1.1e-6, model.TEMPERATURES.size)
    falling = rising[::-1].copy()
    direct = front_state(rising, falling)
    assert direct.by_name[0] is direct.into_p
    exchanged = front_state(falling, rising)
    assert exchanged.by_name[0] is exchanged.into_c
    with pytest.raises(ModelError):
        front_state(rising, rising).by_name


# SWEEP CHECKS
def good_sweep():
    vectors = {name: np.full(model.TEMPERATURES.size, 0.6) for pair in model.SETTLED for name in pair[:2]}
    vectors["i(vmp)"] = np.linspace(0.7e-6, 1.1e-6, model.TEMPERATURES.size)
    vectors["i(vmc)"] = vectors["i(vmp)"][::-1].copy()
    return vectors


def test_good_sweep_passes():
    assert model.front_problem("front", good_sweep()) is None


def test_unsettled_first_point_is_found():
    vectors = good_sweep()
    vectors["v(xfront.xtrim.oa)"][0] += 15.2e-3
    assert model.front_problem("front", vectors) == \
        "front: v(xfront.xtrim.oa) and v(xfront.xtrim.sa) are 15.2 mV apart at -40 C, not settled"


def test_jump_at_the_first_point_is_found():
    vectors = good_sweep()
    vectors["i(vmp)"][0] *= 0.98
    assert "jumps at -35 C" in model.front_problem("front", vectors)


def test_unbiased_core_is_found():
    vectors = good_sweep()
    vectors["i(vmc)"][:] = 1e-9
    assert "not biased" in model.front_problem("front", vectors)


# NOISE WINDOW
def test_white_noise_over_a_window():
    frequency = np.geomspace(1, 1e8, 81)
    density = np.full(frequency.size, 1e-12)
    assert model.window_variance(frequency, density) == pytest.approx(1e-24 / (2 * 1e-3), rel=0.02)


# OSCILLATORS
def test_oscillators_on_linear_ccos():
    currents = np.array([0.6e-6, 0.9e-6, 1.4e-6])
    table = np.tile(GAIN * currents, (3, 1))
    gain = np.tile(1 + (np.arange(64) - 32) * DAC_STEP, (2, 1))
    oscillators = model.Oscillators(currents, table, 1.01 * table, gain)
    assert oscillators.frequency_p(1.0e-6, 60.0) == pytest.approx(2.0e6, rel=1e-9)
    assert oscillators.frequency_c(1.0e-6, 60.0, 36) == pytest.approx(2.0e6 * 1.01 * 1.01, rel=1e-9)
    with pytest.raises(ModelError):
        oscillators.frequency_c(1.0e-6, 60.0, 64)


# GARBLED OR MISSING OUTPUT
def fake_ngspice(tmp_path, output, status):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    environment = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    return model.Setup(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1, environment)


@pytest.mark.parametrize("output, status", [("Error: unknown subckt: xfront", 0), ("Note: fine", 1),
                                            ("doAnalyses: TRAN:  Timestep too small", 0)])
def test_failed_ngspice_raises(tmp_path, output, status):
    with pytest.raises(ModelError):
        model.run_deck(fake_ngspice(tmp_path, output, status), "deck", "* deck\n.end\n")


def test_clean_ngspice_passes(tmp_path):
    assert "Note: fine" in model.run_deck(fake_ngspice(tmp_path, "Note: fine", 0), "deck", "* deck\n.end\n")


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(ModelError):
        model.read_vectors(tmp_path / "absent.raw", ["i(vmp)"])


def test_truncated_noise_file_raises(tmp_path):
    header = "Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nBinary:\n"
    path = tmp_path / "noise.raw"
    path.write_bytes(header.encode() + np.zeros(5).tobytes())
    with pytest.raises(ModelError):
        model.read_noise(path)
    path.write_bytes(header.encode() + np.arange(6, dtype="<f8").tobytes())
    frequency, names, table = model.read_noise(path)
    assert names == ["frequency", "onoise_spectrum"] and table[2, 1] == 5.0


def test_empty_spectrum_raises(tmp_path):
    path = tmp_path / "noise_p.txt"
    path.write_text("\nNo. of Data Rows : 81\n")
    with pytest.raises(ModelError):
        model.read_spectrum(path)
    with pytest.raises(ModelError):
        model.read_spectrum(tmp_path / "absent.txt")


# CCO FREQUENCIES
def square_wave(edges, stop, rise=2e-9):
    """Corners of a 0 to 1.2 V wave that rises at each of edges and falls halfway to the next."""
    times, levels = [0.0], [0.0]
    for first, second in zip(edges[:-1], edges[1:]):
        fall = 0.5 * (first + second)
        times += [first, first + rise, fall, fall + rise]
        levels += [0.0, 1.2, 1.2, 0.0]
    times.append(stop)
    levels.append(0.0)
    return np.array(times), np.array(levels)


def write_raw(path, time, signals):
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {1 + len(signals)}", f"No. Points: {time.size}", "Variables:", "\t0\ttime\ttime"]
    lines += [f"\t{index + 1}\t{name}\tvoltage" for index, name in enumerate(signals)]
    lines.append("Values:")
    for point in range(time.size):
        lines.append(f"{point}\t{time[point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for values in signals.values()]
    path.write_text("\n".join(lines) + "\n")


def ring_edges(start, first_period, period, stop):
    return np.concatenate([[start, start + first_period], start + first_period + period * np.arange(1, 40)])[:int(stop / period)]


def test_cco_frequencies_skip_the_start(tmp_path):
    stop = 5e-6
    fp = square_wave(ring_edges(0.1e-6, 0.4e-6, 0.5e-6, stop), stop)
    fc = square_wave(ring_edges(0.15e-6, 0.3e-6, 0.625e-6, stop), stop)
    grid = np.unique(np.concatenate([fp[0], fc[0]]))
    path = tmp_path / "cco.raw"
    write_raw(path, grid, {"v(fp)": np.interp(grid, *fp), "v(fc)": np.interp(grid, *fc)})
    f_p, f_c = model.cco_frequencies(path)
    assert f_p == pytest.approx(2.0e6, rel=1e-6)
    assert f_c == pytest.approx(1.6e6, rel=1e-6)


def test_cco_frequencies_need_whole_periods(tmp_path):
    stop = 1.2e-6
    fp = square_wave(np.array([0.1e-6, 0.5e-6, 1.0e-6]), stop)
    path = tmp_path / "cco.raw"
    write_raw(path, fp[0], {"v(fp)": fp[1], "v(fc)": fp[1]})
    with pytest.raises(ModelError):
        model.cco_frequencies(path)


def test_dac_exponent_recovered():
    currents = np.array([0.6e-6, 0.9e-6, 1.4e-6])
    table = np.tile(GAIN * currents ** 0.85 / 1e-6 ** -0.15, (3, 1))
    gain = np.tile(1 + (np.arange(64) - 32) * DAC_STEP, (2, 1))
    oscillators = model.Oscillators(currents, table, table, gain)
    measured = GAIN * (1.2e-6 * 0.92 ** 0.9) ** 0.85 / 1e-6 ** -0.15
    assert model.dac_exponent(oscillators, 1.2e-6, 0, measured) == pytest.approx(0.9, abs=1e-6)
    assert oscillators.frequency_c(1.2e-6, 25.0, 0) == pytest.approx(measured, rel=1e-9)
