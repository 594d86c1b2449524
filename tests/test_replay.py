# ----------------------------------------------------------------------------
# test_replay.py    encoder replay of known waveforms
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from tdcmeas import replay

VDD = 1.2
PERIOD = 4e-9


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.4, 1.2, 1.2, 0.0])
    first, times, levels = replay.crossings(time, value, 0.6)
    assert first == 0
    assert np.allclose(times, [1.25, 3.5])
    assert list(levels) == [1, 0]


def test_crossings_fail_on_a_short_run():
    with pytest.raises(replay.ReplayError):
        replay.crossings([0.0], [0.0], 0.6)


def test_events_are_in_time_order_after_the_first_levels():
    time = np.linspace(0, 10e-9, 1001)
    raw = {"time": time}
    for name in replay.SIGNALS:
        raw[name] = np.zeros_like(time)
    raw["v(t3)"] = np.where(time > 5e-9, VDD, 0.0)
    raw["v(clk)"] = np.where(time > 2e-9, VDD, 0.0)
    rows = replay.events(raw, VDD)
    assert len(rows) == 18 + 2
    assert all(t == 0.0 for t, _, _ in rows[:18])
    assert [(bit, level) for _, bit, level in rows[18:]] == [(16, 1), (3, 1)]
    assert [t for t, _, _ in rows] == sorted(t for t, _, _ in rows)


def test_events_fail_without_a_bit():
    raw = {"time": np.linspace(0, 1e-9, 11)}
    with pytest.raises(replay.ReplayError):
        replay.events(raw, VDD)


def test_codes_at_reads_the_held_code():
    times = np.array([0.0, 1e-9, 2e-9])
    codes = np.array([replay.UNKNOWN, 0, 5])
    assert list(replay.codes_at(times, codes, [1.5e-9, 2.5e-9])) == [0, 5]
    with pytest.raises(replay.ReplayError):
        replay.codes_at(times, codes, [0.5e-9])


def thermometer_run(count):
    """Clean waveforms: reset, then the lowest count bits high from 5 ns on,
    clocked at 250 MHz. The code is the highest bit of the run of ones."""
    time = np.arange(0, 40e-9, 5e-12)
    raw = {"time": time}
    clock = ((time - 8e-9) % PERIOD) < PERIOD / 2
    raw["v(clk)"] = np.where((time >= 8e-9) & clock, VDD, 0.0)
    raw["v(rstn)"] = np.where(time >= 6e-9, VDD, 0.0)
    for k in range(16):
        raw[f"v(t{k})"] = np.where((time >= 5e-9) & (k < count), VDD, 0.0)
    return raw


@pytest.mark.parametrize("count, code", [(0, 0), (1, 0), (9, 8), (16, 15)])
def test_replay_gives_the_encoder_code(tmp_path, count, code):
    bench = tmp_path / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_encoder_replay", "-o", str(bench),
                    "rtl/tdc_encoder.sv", "benches/tb_encoder_replay.sv"], check=True)
    times, codes = replay.run(thermometer_run(count), VDD, tmp_path, bench)
    assert replay.codes_at(times, codes, [36e-9])[0] == code


def test_replay_fails_without_its_bench(tmp_path):
    with pytest.raises(replay.ReplayError):
        replay.run(thermometer_run(3), VDD, tmp_path, tmp_path / "missing.vvp")
