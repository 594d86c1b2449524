# ----------------------------------------------------------------------------
# test_mismatch.py    mismatch figures of known line, tree and sampler logs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tdcmeas import mismatch

LSB = 40e-12
TAPS = mismatch.TAPS


def run(kind, tmp_path):
    """main on tmp_path, with a nominal line run beside it for the tree's LSB."""
    if kind != "tree":
        return mismatch.main(kind, tmp_path)
    line = tmp_path / "line"
    line.mkdir(exist_ok=True)
    (line / "run.log").write_text(line_log(np.full(TAPS - 1, 1e-12)))
    return mismatch.main(kind, tmp_path, line)


def figures(capsys, kind, text, tmp_path):
    (tmp_path / "run.log").write_text(text)
    assert run(kind, tmp_path) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def lines(values):
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in values.items()) + "\n"


def line_log(extra, lsb_mm=LSB):
    """Taps of equal nominal spacing, the sample's spacing plus extra[k] on cell k."""
    values = {}
    for tag, step, added in (("mm", lsb_mm, extra), ("nom", LSB, np.zeros(TAPS - 1))):
        times = 0.6e-9 + np.concatenate([[0.0], np.cumsum(step + np.asarray(added))])
        values |= {f"tap{k}_{tag}": time for k, time in enumerate(times)}
    return lines(values)


def tree_log(extra, shift=0.0):
    values = {}
    for tag, added in (("mm", np.asarray(extra) + shift), ("nom", np.zeros(TAPS))):
        values[f"stop_{tag}"] = 0.72e-9
        values |= {f"leaf{k}_{tag}": 1.04e-9 + added[k] for k in range(TAPS)}
    return "supply = 1.2\n" + lines(values) + "supply = 1.2\n"


def sampler_log(extra, probe_moves=True, bracket=0.1):
    text = []
    for tag, added in (("mm", np.asarray(extra)), ("nom", np.zeros(TAPS))):
        first = 0.38e-9 + (1e-12 if tag == "mm" and probe_moves else 0.0)
        text.append(f"tap0_{tag} = {first:.10e}")
        text.append(f"tap{TAPS - 1}_{tag} = {first + (TAPS - 1) * LSB:.10e}")
        for k in range(TAPS):
            text.append(f"aperture{k}_{tag}_ps = {-27.0 + added[k] * 1e12:.10e}")
            text.append(f"bracket{k}_{tag}_ps = {bracket:.10e}")
    return "\n".join(text) + "\n"


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_alternating_cells_give_known_sigma(tmp_path, capsys):
    # cells 1 to 14 at +-2 ps and cell 15 at 0, all on a common 0.5 ps: sigma is 2 ps
    extra = 0.5e-12 + 2e-12 * np.array([(-1) ** k for k in range(TAPS - 2)] + [0])
    result = figures(capsys, "line", line_log(extra), tmp_path)
    assert result["lsb_ps"] == pytest.approx(40.0)
    assert result["cell_sigma_lsb"] == pytest.approx(0.05, rel=1e-3)
    assert result["cell_shift_ps"] == pytest.approx(0.5, abs=1e-3)
    assert result["cell1_diff_ps"] == pytest.approx(2.5, abs=1e-3)
    assert result["cell2_diff_ps"] == pytest.approx(-1.5, abs=1e-3)
    assert result["cell15_nom_ps"] == pytest.approx(40.0, abs=1e-3)


def test_lsb_is_the_nominal_one(tmp_path, capsys):
    # the sample's line runs 10 % slow; the LSB and the sigma stay nominal
    extra = np.zeros(TAPS - 1)
    extra[4] = 4e-12
    result = figures(capsys, "line", line_log(extra, lsb_mm=44e-12), tmp_path)
    assert result["lsb_ps"] == pytest.approx(40.0)
    assert result["cell_shift_ps"] == pytest.approx(4.0 + 4.0 / 15, abs=1e-3)
    assert result["cell_sigma_ps"] == pytest.approx(4.0 / np.sqrt(15), rel=1e-3)


def test_late_leaf_reads_positive(tmp_path, capsys):
    extra = np.zeros(TAPS)
    extra[6] = 3e-12
    result = figures(capsys, "tree", tree_log(extra), tmp_path)
    assert result["leaf6_diff_ps"] == pytest.approx(3.0, abs=1e-3)
    assert result["leaf6_nom_ps"] == pytest.approx(320.0, abs=1e-3)
    assert result["skew_worst_index"] == 6
    assert result["skew_worst_lsb"] == pytest.approx((3.0 - 3.0 / 16) / 40, rel=1e-3)
    assert result["skew_sigma_lsb"] == pytest.approx(3.0 / 4 / 40, rel=1e-3)


def test_common_shift_leaves_skew_sigma(tmp_path, capsys):
    extra = 1e-12 * np.linspace(-1.5, 1.5, TAPS)
    plain = figures(capsys, "tree", tree_log(extra), tmp_path)
    shifted = figures(capsys, "tree", tree_log(extra, shift=7e-12), tmp_path)
    assert shifted["skew_shift_ps"] == pytest.approx(plain["skew_shift_ps"] + 7.0, abs=1e-3)
    assert shifted["skew_sigma_lsb"] == pytest.approx(plain["skew_sigma_lsb"], rel=1e-6)


def test_sampler_sigma_and_sign(tmp_path, capsys):
    extra = 1e-12 * np.tile([1.0, -1.0], TAPS // 2)
    result = figures(capsys, "sampler", sampler_log(extra), tmp_path)
    assert result["aperture0_diff_ps"] == pytest.approx(1.0, abs=1e-4)
    assert result["aperture1_diff_ps"] == pytest.approx(-1.0, abs=1e-4)
    assert result["aperture_sigma_lsb"] == pytest.approx(np.sqrt(16 / 15) / 40, rel=1e-4)


# ----------------------------------------------------------------------------
# Worst instance, unequal values in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(5e-12, -3e-12), (-3e-12, 5e-12), (-5e-12, 3e-12), (3e-12, -5e-12)])
def test_worst_leaf_in_both_orders(tmp_path, capsys, first, second):
    extra = np.zeros(TAPS)
    extra[2], extra[11] = first, second
    result = figures(capsys, "tree", tree_log(extra), tmp_path)
    index = 2 if abs(first) > abs(second) else 11
    larger = first if index == 2 else second
    assert result["skew_worst_index"] == index
    assert result["skew_worst_lsb"] == pytest.approx((larger - (first + second) / 16) / LSB, rel=1e-3)


@pytest.mark.parametrize("first, second", [(3e-12, -1e-12), (-1e-12, 3e-12)])
def test_worst_cell_in_both_orders(tmp_path, capsys, first, second):
    extra = np.zeros(TAPS - 1)
    extra[0], extra[14] = first, second
    result = figures(capsys, "line", line_log(extra), tmp_path)
    assert result["cell_worst_index"] == (1 if abs(first) > abs(second) else 15)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

def test_run_without_mismatch_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(tree_log(np.zeros(TAPS)))
    with pytest.raises(mismatch.MismatchError, match="no mismatch"):
        run("tree", tmp_path)
    assert "sigma" not in capsys.readouterr().out


def test_sampler_without_mismatch_fails(tmp_path, capsys):
    # the two searches end a little apart even on equal devices
    extra = 0.01e-12 * np.tile([1.0, -1.0], TAPS // 2)
    (tmp_path / "run.log").write_text(sampler_log(extra, probe_moves=False))
    with pytest.raises(mismatch.MismatchError, match="no mismatch"):
        mismatch.main("sampler", tmp_path)
    assert "sigma" not in capsys.readouterr().out


def test_missing_log_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no such file"):
        mismatch.main("line", tmp_path)


def test_missing_tap_fails(tmp_path):
    text = line_log(np.zeros(TAPS - 1) + 1e-12).replace("tap7_nom", "tap7_xx")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(mismatch.MismatchError, match="tap7_nom"):
        mismatch.main("line", tmp_path)


def test_garbled_value_fails(tmp_path):
    text = tree_log(np.full(TAPS, 1e-12)).replace("leaf3_mm            =  1.041000e-09", "leaf3_mm = 1.04x1e-09")
    assert "1.04x1e-09" in text
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(mismatch.MismatchError, match="leaf3_mm"):
        run("tree", tmp_path)


def test_repeated_run_in_one_log_fails(tmp_path):
    text = line_log(np.full(TAPS - 1, 1e-12))
    (tmp_path / "run.log").write_text(text + text)
    with pytest.raises(mismatch.MismatchError, match="more than once"):
        mismatch.main("line", tmp_path)


def test_cut_log_fails(tmp_path):
    text = tree_log(np.full(TAPS, 1e-12))
    (tmp_path / "run.log").write_text(text[: len(text) // 2])
    with pytest.raises(mismatch.MismatchError, match="run.log has no"):
        run("tree", tmp_path)


def test_unresolved_sampler_fails(tmp_path):
    (tmp_path / "run.log").write_text(sampler_log(np.full(TAPS, 1e-12), bracket=2.0))
    with pytest.raises(mismatch.MismatchError, match="not resolved"):
        mismatch.main("sampler", tmp_path)


def test_reversed_taps_fail(tmp_path):
    text = line_log(np.full(TAPS - 1, 1e-12))
    text = text.replace("tap3_mm", "swap").replace("tap4_mm", "tap3_mm").replace("swap", "tap4_mm")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(mismatch.MismatchError, match="not in order"):
        mismatch.main("line", tmp_path)


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="unknown"):
        mismatch.main("stoptree", tmp_path)


def test_tree_without_line_run_fails(tmp_path):
    (tmp_path / "run.log").write_text(tree_log(np.full(TAPS, 1e-12)))
    with pytest.raises(mismatch.MismatchError, match="line bench"):
        mismatch.main("tree", tmp_path)


def test_tree_leaf_before_stop_fails(tmp_path):
    text = tree_log(np.zeros(TAPS)).replace("leaf0_mm            =  1.040000e-09",
                                            "leaf0_mm            =  7.000000e-10")
    assert "7.000000e-10" in text
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(mismatch.MismatchError, match="before STOP"):
        run("tree", tmp_path)


@pytest.mark.parametrize("step", [0.0, 1e-9, float("nan")])
def test_tree_with_unreadable_lsb_fails(step):
    values, seen = mismatch.log_values(tree_log(np.full(TAPS, 1e-12)))
    with pytest.raises(mismatch.MismatchError, match="LSB"):
        mismatch.tree(values, seen, step)
