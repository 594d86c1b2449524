# ----------------------------------------------------------------------------
# test_dline.py    tap crossings and fixed delay of the dline bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tdcmeas import dline, transfer

TIME = np.arange(0, 400e-12, 2e-12)


def ramps(at, level, rise, fall):
    """tp rising at rise V/s and tn falling at fall V/s, crossing at time at and level."""
    return level + rise * (TIME - at), level - fall * (TIME - at)


def line(levels, slopes, supply=1.2):
    """A raw file's vectors with one crossing a tap, 20 ps apart."""
    raw = {"time": TIME, "v(vsrc)": np.full(TIME.size, supply)}
    for k, (level, slope) in enumerate(zip(levels, slopes)):
        raw[f"v(tp{k})"], raw[f"v(tn{k})"] = ramps(51e-12 + 20e-12 * k, level * supply, slope * 0.6e9, slope * 0.4e9)
    return raw


def test_crossing_time_level_and_slope():
    positive, negative = ramps(101e-12, 0.6, 2e10, 1e10)
    at, level, slope = dline.crossing(TIME, positive, negative)
    assert at == pytest.approx(101e-12, rel=1e-9)
    assert level == pytest.approx(0.6, abs=1e-9)
    assert slope == pytest.approx(3e10, rel=1e-9)


def test_falling_crossing_has_negative_slope():
    positive, negative = ramps(101e-12, 0.6, 2e10, 1e10)
    at, level, slope = dline.crossing(TIME, negative, positive)
    assert at == pytest.approx(101e-12, rel=1e-9)
    assert slope == pytest.approx(-3e10, rel=1e-9)


def test_common_mode_is_the_mean_of_the_pair():
    positive, negative = ramps(101e-12, 0.6, 3e10, 1e10)
    _, level, _ = dline.crossing(TIME, positive + 0.1, negative + 0.1)
    assert level == pytest.approx(0.7, abs=1e-9)


def test_first_crossing_is_taken():
    positive, negative = ramps(101e-12, 0.6, 2e10, 1e10)
    positive = np.where(TIME > 201e-12, 0.0, positive)
    at, _, _ = dline.crossing(TIME, positive, negative)
    assert at == pytest.approx(101e-12, rel=1e-9)


def test_pair_that_never_crosses_fails():
    with pytest.raises(transfer.TransferError, match="never crosses"):
        dline.crossing(TIME, np.full(TIME.size, 1.0), np.full(TIME.size, 0.2))


def test_garbled_voltage_fails():
    positive, negative = ramps(101e-12, 0.6, 2e10, 1e10)
    positive[10] = np.nan
    with pytest.raises(transfer.TransferError):
        dline.crossing(TIME, positive, negative)


def test_short_vector_fails():
    positive, negative = ramps(101e-12, 0.6, 2e10, 1e10)
    with pytest.raises(transfer.TransferError):
        dline.crossing(TIME, positive[:-5], negative)


def test_tap_crossings_in_supply_fraction_and_mv_per_ps():
    levels = np.linspace(0.45, 0.6, dline.TAPS)
    slopes = np.linspace(12.0, 20.0, dline.TAPS)
    times, found_levels, found_slopes = dline.tap_crossings(line(levels, slopes, supply=1.08))
    assert np.diff(times) == pytest.approx(np.full(dline.TAPS - 1, 20e-12), rel=1e-6)
    assert found_levels == pytest.approx(levels, abs=1e-9)
    assert found_slopes == pytest.approx(slopes, rel=1e-9)


def test_tap_crossings_without_a_tap_fail():
    raw = line(np.full(dline.TAPS, 0.5), np.full(dline.TAPS, 15.0))
    del raw["v(tn9)"]
    with pytest.raises(transfer.TransferError, match="tn9"):
        dline.tap_crossings(raw)


def test_tap_crossings_without_the_supply_fail():
    raw = line(np.full(dline.TAPS, 0.5), np.full(dline.TAPS, 15.0))
    del raw["v(vsrc)"]
    with pytest.raises(transfer.TransferError, match="vsrc"):
        dline.tap_crossings(raw)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_crossings_with_unequal_extremes(reverse):
    levels = np.full(dline.TAPS, 0.5)
    slopes = np.full(dline.TAPS, 20.0)
    levels[3], levels[11] = 0.38, 0.71
    slopes[5], slopes[12] = 9.5, 13.0
    if reverse:
        levels, slopes = levels[::-1], slopes[::-1]
    assert dline.worst_crossings(levels, slopes) == pytest.approx((0.38, 0.71, 9.5))


def test_worst_crossings_of_a_short_line_fail():
    with pytest.raises(transfer.TransferError):
        dline.worst_crossings(np.full(15, 0.5), np.full(dline.TAPS, 15.0))


def test_fixed_part_of_a_known_delay():
    currents = np.array([18e-6, 20e-6, 22e-6])
    delays = 8e-12 + 22e-12 * 20e-6 / currents
    a, b = dline.fixed_part(currents, delays)
    assert a == pytest.approx(8e-12, rel=1e-6)
    assert b == pytest.approx(22e-12 * 20e-6, rel=1e-6)


def test_delay_that_rises_with_current_gives_negative_slope():
    currents = np.array([18e-6, 20e-6, 22e-6])
    a, b = dline.fixed_part(currents, 40e-12 - 5e-12 * 20e-6 / currents)
    assert a == pytest.approx(40e-12, rel=1e-6)
    assert b < 0


@pytest.mark.parametrize("currents, delays", [
    ([18e-6, 20e-6], [30e-12, 28e-12, 26e-12]),
    ([20e-6, 20e-6, 20e-6], [30e-12, 30e-12, 30e-12]),
    ([0.0, 20e-6, 22e-6], [30e-12, 28e-12, 26e-12]),
    ([18e-6, 20e-6, 22e-6], [30e-12, float("nan"), 26e-12]),
    ([18e-6], [30e-12]),
])
def test_fixed_part_of_bad_input_fails(currents, delays):
    with pytest.raises(transfer.TransferError):
        dline.fixed_part(currents, delays)
