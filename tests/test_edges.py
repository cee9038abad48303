import numpy as np
import pytest

from shatemp.edges import EdgeError, count_edges, crossings, edge_ratio, mean_period

VDD = 1.2
RISE = 2e-9
STOP = 12e-6


def corners(frequency, phase, duty):
    period = 1 / frequency
    starts = np.arange(phase, STOP, period)
    times = np.concatenate([starts, starts + RISE, starts + duty * period, starts + duty * period + RISE])
    levels = np.concatenate([np.zeros_like(starts), np.full_like(starts, VDD),
                             np.full_like(starts, VDD), np.zeros_like(starts)])
    order = np.argsort(times)
    return times[order], levels[order]


def sampled(waves, seed=7):
    # Uneven grid that holds every corner, so linear interpolation is exact.
    generator = np.random.default_rng(seed)
    extra = np.cumsum(generator.uniform(1e-9, 40e-9, size=1000))
    grid = np.concatenate([[0.0, STOP], extra[extra < STOP]] + [wave[0] for wave in waves])
    grid = np.unique(grid[grid <= STOP])
    return grid, [np.interp(grid, *wave) for wave in waves]


@pytest.fixture(scope="module")
def pair():
    fast = corners(2.0e6, 0.03e-6, 0.5)
    slow = corners(1.6e6, 0.11e-6, 0.3)
    time, (signal_fast, signal_slow) = sampled([fast, slow])
    return time, signal_fast, signal_slow


# COUNTS AND RATIO
def test_counts_both_edges(pair):
    time, fast, slow = pair
    assert count_edges(time, fast, VDD / 2, 1e-6, 11e-6) == 40
    assert count_edges(time, slow, VDD / 2, 1e-6, 11e-6) == 32


def test_ratio_in_both_assignments(pair):
    time, fast, slow = pair
    assert edge_ratio(time, fast, slow, VDD / 2, 1e-6, 11e-6) == pytest.approx(1.25, rel=1e-12)
    assert edge_ratio(time, slow, fast, VDD / 2, 1e-6, 11e-6) == pytest.approx(0.8, rel=1e-12)


def test_mean_period(pair):
    time, fast, slow = pair
    assert mean_period(time, fast, VDD / 2, 1e-6, 11e-6) == pytest.approx(0.5e-6, rel=1e-9)
    assert mean_period(time, slow, VDD / 2) == pytest.approx(0.625e-6, rel=1e-9)


def test_rising_and_falling_are_not_swapped(pair):
    time, _, slow = pair
    rising = crossings(time, slow, VDD / 2, "rising")
    falling = crossings(time, slow, VDD / 2, "falling")
    assert rising[0] == pytest.approx(0.11e-6 + RISE / 2, rel=1e-9)
    assert falling[0] == pytest.approx(0.11e-6 + 0.3 * 0.625e-6 + RISE / 2, rel=1e-9)
    assert crossings(time, slow, VDD / 2, "both").size == rising.size + falling.size


def test_level_is_used(pair):
    time, fast, _ = pair
    low = crossings(time, fast, 0.3, "rising")[0]
    high = crossings(time, fast, 0.9, "rising")[0]
    assert high - low == pytest.approx(RISE / 2, rel=1e-9)


def test_sample_on_the_level_counts_once():
    time = np.arange(6.0)
    signal = np.array([0.0, 0.6, 0.6, 1.2, 0.6, 0.0])
    assert crossings(time, signal, 0.6, "rising").tolist() == [1.0]
    assert crossings(time, signal, 0.6, "falling").tolist() == [4.0]


# BAD INPUT
@pytest.mark.parametrize(
    "time, signal",
    [
        ([], []),
        ([0.0], [0.0]),
        ([0.0, 2.0, 1.0, 3.0], [0.0, 1.2, 0.0, 1.2]),
        ([0.0, 1.0, 2.0, 3.0], [0.0, np.nan, 0.0, 1.2]),
        ([0.0, np.nan, 2.0, 3.0], [0.0, 1.2, 0.0, 1.2]),
        ([0.0, 1.0, 2.0], [0.0, 1.2]),
        ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.2], [0.0, 1.2]]),
        ([0.0, 1.0], ["low", "high"]),
    ],
)
def test_garbled_waveform_fails(time, signal):
    with pytest.raises(EdgeError):
        crossings(time, signal, 0.6, "rising")


def test_bad_arguments_fail(pair):
    time, fast, slow = pair
    with pytest.raises(EdgeError):
        crossings(time, fast, 0.6, "up")
    with pytest.raises(EdgeError):
        crossings(time, fast, np.nan, "rising")
    with pytest.raises(EdgeError):
        crossings(time, fast, "0.6", "rising")
    with pytest.raises(EdgeError):
        count_edges(time, fast, 0.6, 5e-6, 5e-6)
    with pytest.raises(EdgeError):
        mean_period(time, fast, 0.6, 1e-6, 1.2e-6)
    with pytest.raises(EdgeError):
        edge_ratio(time, fast, np.zeros_like(slow), 0.6, 1e-6, 11e-6)
