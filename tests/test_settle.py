# ----------------------------------------------------------------------------
# test_settle.py    range-step settling of known full scales
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tdcmeas import settle, transfer

PERIOD = 4e-9
STEP = 15.5e-9


def run(spans):
    start = 0.5e-9 + PERIOD * np.arange(len(spans))
    return start, np.asarray(spans, dtype=float)


def test_clean_step_settles_at_once():
    start, span = run([450e-12] * 4 + [900e-12] * 12)
    count, first = settle.settling(start, span, STEP)
    assert count == 0
    assert first == pytest.approx(0.0)


def test_slow_bias_counts_the_conversions_off():
    # final scale 900 ps, LSB 60 ps; 60 and 35 ps off, then within 30 ps
    start, span = run([450e-12] * 4 + [840e-12, 865e-12, 880e-12] + [900e-12] * 9)
    count, first = settle.settling(start, span, STEP)
    assert count == 2
    assert first == pytest.approx(1.0)


def test_scale_still_moving_fails():
    start, span = run([450e-12] * 4 + list(np.linspace(300e-12, 900e-12, 12)))
    with pytest.raises(transfer.TransferError):
        settle.settling(start, span, STEP)


def test_step_with_too_few_conversions_fails():
    start, span = run([450e-12] * 14 + [900e-12] * 2)
    with pytest.raises(transfer.TransferError):
        settle.settling(start, span, STEP)
