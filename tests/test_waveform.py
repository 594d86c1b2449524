# ----------------------------------------------------------------------------
# test_waveform.py    edge pairing, code reading and the jump check
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tdcmeas import ramp, waveform


def test_rising_edges_interpolate():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    value = np.array([0, 0, 1.2, 1.2, 0, 1.2])
    assert waveform.rising_edges(time, value, 0.6) == pytest.approx([1.5e-9, 4.5e-9])


def test_pairing_finds_signed_dt():
    start = np.array([4, 8, 12]) * 1e-9
    stop = np.array([3.9, 8.3, 12.6]) * 1e-9
    assert waveform.pair_edges(start, stop, 4e-9) == pytest.approx([-0.1e-9, 0.3e-9, 0.6e-9])


def test_pairing_marks_missing_stop():
    dt = waveform.pair_edges(np.array([4e-9, 8e-9]), np.array([4.2e-9]), 4e-9)
    assert dt[0] == pytest.approx(0.2e-9) and np.isnan(dt[1])


def test_jump_check_catches_a_stale_code():
    edges = -100e-12 + 30e-12 * np.arange(15)
    dt = np.array([-200e-12, 400e-12, 20e-12, 260e-12, -200e-12])
    good = np.array([0, 15, 5, 13, 0])
    assert ramp.check_jumps(dt, good, edges, 4e-9)[:2] == (5, 0)
    stale = np.array([0, 0, 15, 5, 13])
    checked, errors, _ = ramp.check_jumps(dt, stale, edges, 4e-9)
    assert (checked, errors) == (5, 4)


def test_jump_check_skips_outside_window():
    edges = -100e-12 + 30e-12 * np.arange(15)
    checked, errors, _ = ramp.check_jumps(np.array([1.8e-9, np.nan]), np.array([3, 3]), edges, 4e-9)
    assert (checked, errors) == (0, 0)


def test_run_without_any_nonzero_code_gives_no_figures(capsys):
    dt = np.concatenate([np.linspace(-1.7e-9, -0.9e-9, 17), [-318e-12, 408e-12]])
    assert ramp.report(dt, np.zeros(19, dtype=int), 17, 2, 4e-9) is None
    assert "nonzero_codes" not in capsys.readouterr().out


def test_early_run_counts_nonzero_codes(capsys):
    dt = np.concatenate([np.linspace(-1.7e-9, -0.9e-9, 17), [-318e-12, 408e-12]])
    codes = np.zeros(19, dtype=int)
    codes[-1], codes[4] = 8, 3
    ramp.report(dt, codes, 17, 2, 4e-9)
    assert "nonzero_codes = 1" in capsys.readouterr().out
