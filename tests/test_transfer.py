# ----------------------------------------------------------------------------
# test_transfer.py    edges, LSB, DNL and INL of known staircases
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))

import staircases  # noqa: E402
from tdcmeas import transfer  # noqa: E402


def test_doubled_code_reads_plus_one():
    dt, codes, _ = staircases.doubled(6)
    result = transfer.analyse(dt, codes)
    assert result.dnl[5] == pytest.approx(1.0, abs=0.08)
    assert result.dnl[6] == pytest.approx(-1.0, abs=0.08)
    assert result.missing == [7]
    assert result.code_errors == 1


def test_known_lsb_reads_30_ps():
    dt, codes, _ = staircases.uniform(30e-12)
    result = transfer.analyse(dt, codes)
    assert result.lsb == pytest.approx(30e-12, rel=0.01)
    assert result.code_errors == 0
    assert result.dnl_abs_max < 0.05


@pytest.mark.parametrize("high_first", [True, False])
@pytest.mark.parametrize("high, low", [(0.4, 0.25), (0.2, 0.45)])
def test_worst_dnl_with_unequal_extremes(high, low, high_first):
    dt, codes, _ = staircases.extremes(high, low, high_first)
    result = transfer.analyse(dt, codes)
    mean = (14 + high - low) / 14
    expected = max(abs((1 + high) / mean - 1), abs((1 - low) / mean - 1))
    assert result.dnl_abs_max == pytest.approx(expected, abs=0.08)
    assert np.argmax(np.abs(result.dnl)) + 1 == (3 if (high > low) == high_first else 10)


def test_reversed_edges_fail():
    dt, codes, _ = staircases.uniform()
    with pytest.raises(transfer.TransferError):
        transfer.analyse(dt, codes[::-1])


def test_falling_ramp_fails():
    dt, codes, _ = staircases.uniform()
    with pytest.raises(transfer.TransferError):
        transfer.analyse(dt[::-1], codes)


def test_short_ramp_gives_no_figures():
    dt, codes, edges = staircases.staircase(np.ones(14), 30e-12, spare_lsb=1.0)
    with pytest.raises(transfer.TransferError, match="LSB"):
        transfer.analyse(dt, codes)


def test_reversal_counts_as_error():
    dt, codes, _ = staircases.uniform()
    codes = codes.copy()
    middle = np.nonzero(codes == 8)[0][len(np.nonzero(codes == 8)[0]) // 2]
    codes[middle] = 7
    result = transfer.analyse(dt, codes)
    assert result.reversals == 1
    assert result.code_errors == 1


def test_tap_linearity_endpoint_inl():
    times = 30e-12 * np.arange(16)
    times[5] += 6e-12
    lsb, inl = transfer.tap_linearity(times)
    assert lsb == pytest.approx(30e-12)
    assert inl[5] == pytest.approx(0.2)
    assert inl[0] == inl[-1] == 0


def test_tap_linearity_reversed_fails():
    with pytest.raises(transfer.TransferError):
        transfer.tap_linearity(30e-12 * np.arange(16)[::-1])
