# ----------------------------------------------------------------------------
# test_rules.py    tie reach and wide-metal spacing of drawn layouts
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tdcmeas import rules

ROOT = Path(__file__).parent.parent

TIE = [("Activ", 0, 0, 2, 2), ("pSD", -0.2, -0.2, 2.2, 2.2), ("Cont", 0.92, 0.92, 1.08, 1.08)]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(tmp_path, boxes, name="layout.gds"):
    """A GDS of one cell holding boxes (layer, left, bottom, right, top in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return path


def nplus(far, y=0.5, side=1):
    """A 0.5 um square of N+ active whose far edge lies far um from the tie."""
    if side > 0:
        return ("Activ", 2 + far - 0.5, y, 2 + far, y + 0.5)
    return ("Activ", -far, y, -far + 0.5, y + 0.5)


def lines(layer, width, space, run, count=2):
    """Parallel vertical lines, side by side from x = 0."""
    pitch = width + space
    return [(layer, k * pitch, 0, k * pitch + width, run) for k in range(count)]


def found(tmp_path, boxes, figure):
    report = rules.measure(draw(tmp_path, TIE + boxes))
    return report.violations[figure]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("far, count", [(19.5, 0), (20.5, 1), (25, 1)])
def test_tie_reach(tmp_path, far, count):
    assert len(found(tmp_path, [nplus(far)], "lub_violations")) == count


def test_tie_reach_is_round(tmp_path):
    # 14.5 um across and 14.5 um up is 20.5 um away on the diagonal
    corner = ("Activ", 16.0, 16.0, 16.5, 16.5)
    assert len(found(tmp_path, [corner], "lub_violations")) == 1


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("near_first", [False, True])
def test_near_and_far_areas(tmp_path, mirror, near_first):
    near, far = nplus(15, side=-1 if mirror else 1), nplus(25, side=1 if mirror else -1)
    boxes = [near, far] if near_first else [far, near]
    violations = found(tmp_path, boxes, "lub_violations")
    assert len(violations) == 1
    assert violations[0].box.center().x == pytest.approx(26.75 if mirror else -24.75)
    assert violations[0].box.center().y == pytest.approx(0.75)


def test_uncontacted_tie_does_not_count(tmp_path):
    path = draw(tmp_path, TIE[:2] + [nplus(5)])
    assert len(rules.measure(path).violations["lub_violations"]) == 1


def test_nplus_in_nwell_is_left_out(tmp_path):
    well = ("NWell", 20, -5, 40, 5)
    assert found(tmp_path, [nplus(25), well], "lub_violations") == []


def test_tie_in_nwell_does_not_count(tmp_path):
    well = ("NWell", -1, -1, 3, 3)
    assert len(found(tmp_path, [nplus(5), well], "lub_violations")) == 1


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("layer, width, space, run, figure, count", [
    ("Metal1",     0.50, 0.20,  2.0, "metal1_wide_space_violations",    1),
    ("Metal1",     0.50, 0.23,  2.0, "metal1_wide_space_violations",    0),
    ("Metal1",     0.50, 0.22,  2.0, "metal1_wide_space_violations",    0),
    ("Metal1",     0.50, 0.20,  0.9, "metal1_wide_space_violations",    0),
    ("Metal1",     0.50, 0.20,  1.0, "metal1_wide_space_violations",    0),
    ("Metal1",     0.29, 0.20,  2.0, "metal1_wide_space_violations",    0),
    ("Metal1",     0.30, 0.20,  2.0, "metal1_wide_space_violations",    0),
    ("Metal2",     0.50, 0.20,  2.0, "metal2to5_wide_space_violations", 1),
    ("Metal2",     0.50, 0.23,  2.0, "metal2to5_wide_space_violations", 1),
    ("Metal2",     0.50, 0.24,  2.0, "metal2to5_wide_space_violations", 0),
    ("Metal2",     0.35, 0.20,  2.0, "metal2to5_wide_space_violations", 0),
    ("Metal5",     0.50, 0.20,  2.0, "metal2to5_wide_space_violations", 1),
    ("Metal2",     0.50, 0.20,  2.0, "metal1_wide_space_violations",    0),
    ("Metal3",    12.00, 0.50, 12.0, "metal_10um_space_violations",     1),
    ("Metal3",    12.00, 0.50, 12.0, "metal2to5_wide_space_violations", 0),
    ("Metal3",    12.00, 0.60, 12.0, "metal_10um_space_violations",     0),
    ("Metal3",    12.00, 0.50,  9.9, "metal_10um_space_violations",     0),
    ("Metal1",    12.00, 0.50, 12.0, "metal_10um_space_violations",     1),
    ("TopMetal2",  6.00, 4.00, 60.0, "topmetal2_wide_space_violations", 1),
    ("TopMetal2",  6.00, 5.00, 60.0, "topmetal2_wide_space_violations", 0),
    ("TopMetal2",  6.00, 4.00, 49.0, "topmetal2_wide_space_violations", 0),
    ("TopMetal2",  4.90, 4.00, 60.0, "topmetal2_wide_space_violations", 0),
])
def test_wide_line_space(tmp_path, layer, width, space, run, figure, count):
    assert len(found(tmp_path, lines(layer, width, space, run), figure)) == count


def test_one_wide_line_is_enough(tmp_path):
    boxes = [("Metal1", 0, 0, 0.5, 2), ("Metal1", 0.7, 0, 0.9, 2)]
    assert len(found(tmp_path, boxes, "metal1_wide_space_violations")) == 1


@pytest.mark.parametrize("close_first", [False, True])
def test_close_and_wide_gaps(tmp_path, close_first):
    # gaps of 0.30 um (x 0.5 to 0.8) and 0.20 um (x 1.3 to 1.5)
    left, middle, right = [("Metal1", x, 0, x + 0.5, 2) for x in (0.0, 0.8, 1.5)]
    boxes = [right, middle, left] if close_first else [left, middle, right]
    violations = found(tmp_path, boxes, "metal1_wide_space_violations")
    assert len(violations) == 1
    assert violations[0].box.center().x == pytest.approx(1.4)
    assert violations[0].box.width() == pytest.approx(0.2)
    assert violations[0].box.height() == pytest.approx(2.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(text):
    return {m[1]: float(m[2]) for m in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


def test_prints_every_figure_and_count(tmp_path, capsys):
    path = draw(tmp_path, TIE + [nplus(25)] + lines("Metal1", 0.5, 0.2, 2))
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert values["lub_violations"] == 1
    assert values["metal1_wide_space_violations"] == 1
    assert values["metal2to5_wide_space_violations"] == 0
    assert values["metal_10um_space_violations"] == 0
    assert values["topmetal2_wide_space_violations"] == 0
    assert values["activ_shapes"] == 2
    assert values["metal1_shapes"] == 2
    assert values["substrate_ties"] == 1
    assert "LU.b on Activ at (26.750, 0.750) um" in out
    assert "M1.e on Metal1 at (0.600, 1.000) um" in out


def test_named_cell(tmp_path, capsys):
    path = draw(tmp_path, TIE + [nplus(25)])
    assert rules.main([str(path), "top"]) == 0
    assert rules.main([str(path), "other"]) == 1
    assert "no cell other" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["missing", "unreadable", "no_cell", "no_activ"])
def test_bad_input_fails(tmp_path, capsys, case):
    path = tmp_path / "layout.gds"
    if case == "unreadable":
        path.write_text("not a layout\n")
    elif case == "no_cell":
        db.Layout().write(str(path))
    elif case == "no_activ":
        path = draw(tmp_path, lines("Metal1", 0.5, 0.2, 2))
    assert rules.main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("rules: ")


def test_module_runs(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tdcmeas.rules", str(tmp_path / "none.gds")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no such file" in result.stderr


# ----------------------------------------------------------------------------
# Layout against its extraction
# ----------------------------------------------------------------------------

def labelled(tmp_path, names):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, *corners in TIE:
        cell.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(*corners))
    metal = layout.layer(*rules.LAYERS["Metal1"])
    for k, name in enumerate(names):
        cell.shapes(metal).insert(db.DText(name, 0.5 + k, 0.5))
    path = tmp_path / "layout.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("ports, code", [("a b vss", 0), ("a b c vss", 1), ("vss b a", 0)])
def test_netlist_ports_need_labels(tmp_path, capsys, ports, code):
    netlist = tmp_path / "top.spice"
    netlist.write_text(f"* extracted\n.subckt top {ports.split()[0]}\n+ {' '.join(ports.split()[1:])}\nC1 a b 1f\n.ends\n")
    path = labelled(tmp_path, ["a", "B", "vss"])
    assert rules.main([str(path), "--netlist", str(netlist)]) == code
    if code:
        assert "no label for port c" in capsys.readouterr().err


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a\n.ends\n")
    assert rules.main([str(labelled(tmp_path, ["a"])), "--netlist", str(netlist)]) == 1
    assert rules.main([str(labelled(tmp_path, ["a"])), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert rules.main([str(labelled(tmp_path, ["a"])), "--netlist"]) == 2
