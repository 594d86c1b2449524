# ----------------------------------------------------------------------------
# test_modelbench.py    model parameters and deck variants of known runs
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tdcmeas import mismatch, modelbench

TAPS = mismatch.TAPS
LSB = 40e-12
ROOT = Path(__file__).resolve().parents[1]


def found(values):
    """Values as the block runs give them, each name seen once."""
    return ({name: value for name, value in values.items()}, {name: 1 for name in values})


def block_values(tag, leaf_extra=np.zeros(TAPS), branch_extra=(0.0, 0.0), group_extra=(0.0,) * 4):
    line = {f"start_{tag}": 75e-12, f"input_{tag}": 135e-12}
    line |= {f"tap{k}_{tag}": 155e-12 + k * LSB for k in range(TAPS)}
    coarse = {f"start_{tag}": 75e-12, f"input_{tag}": 137e-12}
    coarse |= {f"tap{k}_{tag}": 162e-12 + k * 2 * LSB for k in range(TAPS)}
    tree = {f"stop_{tag}": 0.575e-9, f"input_{tag}": 0.665e-9}
    branch = 0.72e-9 + np.asarray(branch_extra)
    group = 60e-12 + np.asarray(group_extra) + branch[np.arange(4) // 2]
    leaf = 60e-12 + np.asarray(leaf_extra) + group[np.arange(TAPS) // 4]
    tree |= {f"branch{k}_{tag}": value for k, value in enumerate(branch)}
    tree |= {f"group{k}_{tag}": value for k, value in enumerate(group)}
    tree |= {f"leaf{k}_{tag}": value for k, value in enumerate(leaf)}
    sampler = {f"aperture{k}_{tag}_ps": -30.0 for k in range(TAPS)}
    sampler |= {f"bracket{k}_{tag}_ps": 0.4 for k in range(TAPS)}
    if tag == "nom":
        sampler |= {f"fired{k}_{tag}_ps": 0.0 for k in range(TAPS)}
    return {"line": line, "coarse": coarse, "tree": tree, "sampler": sampler}


def merged(*runs):
    result = {}
    for name in runs[0]:
        values = {}
        for run in runs:
            values |= run[name]
        result[name] = found(values)
    return result


def test_parameters_give_insertion_delays_and_taps():
    times = modelbench.parameters(merged(block_values("nom")), "nom")
    assert times["start_insertion"] == pytest.approx(60.0)
    assert times["stop_insertion"] == pytest.approx(90.0)
    assert times["delay_fine"][0] == pytest.approx(20.0)
    assert np.allclose(times["delay_fine"][1:], 40.0)
    assert np.allclose(times["delay_coarse"][1:], 80.0)
    assert np.allclose(times["leaf"], 175.0)
    assert np.allclose(times["aperture"], -30.0)


def test_parameters_add_the_common_clock_delay_to_the_aperture():
    runs = block_values("nom")
    runs["sampler"]["fired5_nom_ps"] = 3.0
    times = modelbench.parameters(merged(runs), "nom")
    assert times["aperture"][5] == pytest.approx(-27.0)
    assert np.allclose(np.delete(times["aperture"], 5), -30.0)


def test_parameters_fail_without_the_common_clock_runs():
    runs = block_values("nom")
    del runs["sampler"]["fired9_nom_ps"]
    with pytest.raises(mismatch.MismatchError):
        modelbench.parameters(merged(runs), "nom")


def test_parameters_fail_on_unresolved_aperture():
    runs = block_values("nom")
    runs["sampler"]["bracket3_nom_ps"] = 2.0
    with pytest.raises(modelbench.BenchError):
        modelbench.parameters(merged(runs), "nom")


def test_parameters_fail_on_missing_time():
    runs = block_values("nom")
    del runs["tree"]["leaf7_nom"]
    with pytest.raises(mismatch.MismatchError):
        modelbench.parameters(merged(runs), "nom")


def test_level_sigmas_separate_the_tree_levels():
    rng = np.random.default_rng(5)
    leaf = rng.normal(0.0, 1e-12, TAPS)
    group = rng.normal(0.0, 2e-12, 4)
    branch = np.array([0.5e-12, -0.5e-12])
    runs = merged(block_values("mm", leaf, branch, group), block_values("nom"))
    sigmas = modelbench.level_sigmas(runs["tree"])
    assert sigmas["leaf"] == pytest.approx(np.std(leaf, ddof=1))
    assert sigmas["group"] == pytest.approx(np.std(group, ddof=1))
    assert sigmas["branch"] == pytest.approx(np.std(branch, ddof=1))


@pytest.mark.parametrize("deck, kept", [("benches/mm_line.sp", "tap0_nom"), ("benches/mm_tree.sp", "leaf0_nom")])
def test_nominal_only_drops_the_mismatch_pass_of_line_and_tree(deck, kept):
    text = modelbench.nominal_only((ROOT / deck).read_text())
    assert "alterparam" not in text
    assert "_mm " not in text
    assert text.count("tran 2p") == 1
    assert kept in text


def test_nominal_only_runs_one_nominal_pass_of_the_sampler():
    text = modelbench.nominal_only((ROOT / "benches/mm_sampler.sp").read_text())
    assert "while pass < 1" in text
    assert "set tag = nom" in text.split("while pass < 1")[1].split("else")[0]


def test_write_parameters_is_read_by_the_model(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    times = modelbench.parameters(merged(block_values("nom")), "nom")
    modelbench.write_parameters(tmp_path / "tdc_model.params", times, "a test")
    target = tmp_path / "ramp.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), *(str(ROOT / name) for name in modelbench.SOURCES),
                    str(ROOT / "benches/tb_model_ramp.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(target), f"+tdc_params={tmp_path / 'tdc_model.params'}",
                             "+dtlo=-300", "+dthi=500", "+step=0.5"], capture_output=True, text=True, check=True).stdout
    rows = [line.split() for line in output.splitlines() if len(line.split()) == 2]
    dt = np.array([float(row[0]) for row in rows]) * 1e-12
    codes = np.array([int(row[1]) for row in rows])
    edges = np.array([dt[np.argmax(codes >= k)] for k in range(1, 16)])
    # e[k] = S + D[k] + a[k] - P - L[k]
    leaf = times["leaf"] * 1e-12
    expected = (times["start_insertion"] + np.cumsum(times["delay_fine"]) + times["aperture"]
                - times["stop_insertion"]) * 1e-12 - leaf
    assert np.all(np.abs(edges - expected[1:]) <= 0.5e-12 + 1e-15)


# ----------------------------------------------------------------------------
# Worst values and edge errors
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.3, -0.5), (-0.5, 0.3), (0.5, -0.3), (-0.3, 0.5)])
def test_worst_keeps_sign_in_both_orders(first, second):
    values = np.zeros(14)
    values[2], values[9] = first, second
    index, value = modelbench.worst(values)
    expected = 2 if abs(first) > abs(second) else 9
    assert index == expected
    assert value == (first if expected == 2 else second)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [0.1, float("inf")]])
def test_worst_of_unreadable_list_fails(values):
    with pytest.raises(modelbench.BenchError):
        modelbench.worst(values)


def test_spread_of_known_leaves():
    leaves = np.full(TAPS, 180.5)
    leaves[5], leaves[12] = 183.0, 179.0
    assert modelbench.spread(leaves) == pytest.approx(4.0)


@pytest.mark.parametrize("values", [[180.0], [180.0, float("nan")]])
def test_spread_of_unreadable_list_fails(values):
    with pytest.raises(modelbench.BenchError):
        modelbench.spread(values)


@pytest.mark.parametrize("late, early", [(3, 11), (11, 3)])
def test_edge_errors_give_offset_and_worst_in_both_orders(late, early):
    ramp = -150e-12 + LSB * np.arange(15)
    model = ramp - 2e-12
    model[late] += 9e-12
    model[early] -= 5e-12
    error, offset, index = modelbench.edge_errors(model, ramp, LSB)
    assert error[late] == pytest.approx(7e-12)
    assert offset == pytest.approx((-2e-12 * 15 + 9e-12 - 5e-12) / 15)
    assert index == late


def test_edge_errors_pick_the_early_edge_when_it_is_worse():
    ramp = -150e-12 + LSB * np.arange(15)
    model = ramp.copy()
    model[4] += 3e-12
    model[8] -= 6e-12
    _, _, index = modelbench.edge_errors(model, ramp, LSB)
    assert index == 8


@pytest.mark.parametrize("model, ramp, lsb", [
    (np.zeros(15), np.zeros(14), LSB),
    (np.array([]), np.array([]), LSB),
    (np.r_[np.zeros(14), np.nan], np.zeros(15), LSB),
    (np.zeros(15), np.zeros(15), 0.0),
])
def test_edge_errors_of_unmatched_or_garbled_edges_fail(model, ramp, lsb):
    with pytest.raises(modelbench.BenchError):
        modelbench.edge_errors(model, ramp, lsb)


# ----------------------------------------------------------------------------
# Sample or nominal run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed, expected", [("", "nominal"), (" ", "nominal"), ("2", "sample")])
def test_model_runs_nominal_without_a_seed(monkeypatch, tmp_path, seed, expected):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(modelbench, "nominal", lambda work: "nominal")
    monkeypatch.setattr(modelbench, "sample", lambda work: "sample")
    assert modelbench.model(tmp_path) == expected


def test_model_runs_nominal_when_no_seed_is_set(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(modelbench, "nominal", lambda work: "nominal")
    monkeypatch.setattr(modelbench, "sample", lambda work: "sample")
    assert modelbench.model(tmp_path) == "nominal"


def test_ramp_span_follows_the_ramp_deck(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_DTLO", raising=False)
    monkeypatch.delenv("SIGNOFF_DTHI", raising=False)
    values = modelbench.rampbench.defaults((ROOT / modelbench.RAMP_DECK).read_text())
    low, high = modelbench.ramp_span()
    assert low == pytest.approx(modelbench.rampbench.number(values["dtlo"]))
    assert high == pytest.approx(modelbench.rampbench.number(values["dthi"]))
    monkeypatch.setenv("SIGNOFF_DTLO", "-250p")
    assert modelbench.ramp_span() == pytest.approx((-250e-12, high))
