# ----------------------------------------------------------------------------
# test_make_plots.py    datasheet plots from a made-up sign-off run
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "make_plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

PLOTS = ("transfer.png", "dnl.png", "model_dnl.png")
CORNERS = {"tt": (40.6, -180.0), "ss_cold": (44.2, -205.0), "ff_hot": (36.8, -160.0)}
WOBBLE = (0.0, 1.5, -2.0, 0.5, 3.0, -1.0, 0.0, 2.0, -2.5, 1.0, 0.0, -1.5, 2.5, -0.5, 0.0)
SAMPLE_SIGMAS = (0.078, 0.084, 0.081)


# ----------------------------------------------------------------------------
# Made-up run
# ----------------------------------------------------------------------------

def ramp_figures(lsb, offset):
    edges = [offset + k * lsb + WOBBLE[k - 1] for k in range(1, 16)]
    mean = (edges[-1] - edges[0]) / 14
    dnl = [round((later - earlier) / mean - 1, 4) for earlier, later in zip(edges, edges[1:])]
    figures = {"code_errors": 0, "lsb_ps": f"{mean:.4f}", "offset_ps": f"{offset:.4f}",
               "dnl_abs_max": f"{max(abs(value) for value in dnl):.4f}"}
    figures |= {f"edge{k}_ps": f"{edge:.3f}" for k, edge in enumerate(edges, 1)}
    figures |= {f"dnl{k}": f"{value:.4f}" for k, value in enumerate(dnl, 1)}
    figures["power_mw"] = "5.0581"
    return figures


def model_figures(sigma, lsb):
    means = [0.01 * ((k % 5) - 2) for k in range(1, 15)]
    sigmas = [sigma + 0.002 * (k % 3) for k in range(1, 15)]
    worst = max(abs(mean) + 3 * value for mean, value in zip(means, sigmas))
    figures = {"lsb_ps": f"{lsb:.4f}", "nominal_dnl_abs_max": "0.03515",
               "dnl_3sigma": f"{worst:.5f}", "dnl_3sigma_code": "1"}
    for k, (mean, value) in enumerate(zip(means, sigmas), 1):
        figures[f"dnl{k}_mean"] = f"{mean:.5f}"
        figures[f"dnl{k}_sigma"] = f"{value:.5f}"
    return figures


def write_log(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Note: no compatibility mode selected!", "Circuit: ramp of the whole converter", ""]
    lines += [f"{name} = {value}" for name, value in figures.items()]
    lines += ["warning: step = 2p was given twice", "Simulation done"]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_table(run, rows):
    text = "row,where,value,unit,netlist\n"
    text += "".join(f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows)
    (run / "spec" / "values.csv").write_text(text)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "tdc"
    rows = []
    for corner, (lsb, offset) in CORNERS.items():
        figures = ramp_figures(lsb, offset)
        write_log(folder / "spec" / "ramp" / corner, figures)
        rows.append(("function", corner, "0.0", ""))
        rows.append(("dnl_fine", corner, figures["dnl_abs_max"], "LSB"))
        for number, sigma in enumerate(SAMPLE_SIGMAS, 1):
            figures = model_figures(sigma, lsb)
            write_log(folder / "spec" / "model" / f"{corner}_sample_{number}", figures)
            rows.append(("dnl_3sigma_model", f"{corner} sample {number}", figures["dnl_3sigma"], "LSB"))
    write_table(folder, rows)
    return folder


def drop_figure(log, name):
    lines = log.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(f"{name} = ")]
    assert len(kept) == len(lines) - 1
    log.write_text("\n".join(kept) + "\n")


def set_figure(log, name, text):
    lines = [f"{name} = {text}" if line.startswith(f"{name} = ") else line
             for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Plots written
# ----------------------------------------------------------------------------

def test_three_small_plots(run, tmp_path):
    out = tmp_path / "doc"
    written = plots.make_plots(run, out, "tdc")
    assert sorted(path.name for path in written) == sorted(PLOTS)
    for name in PLOTS:
        path = out / name
        assert path.stat().st_size < 60_000
        with Image.open(path) as image:
            assert image.format == "PNG"
            assert image.size == (500, 320)
            assert "Software" not in image.text
            assert "make_plots.py" in image.text["Description"]
            assert "sign-off run tdc" in image.text["Description"]


def test_same_run_same_bytes(run, tmp_path):
    plots.make_plots(run, tmp_path / "first", "tdc")
    plots.make_plots(run, tmp_path / "second", "tdc")
    for name in PLOTS:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_inputs_listed(run, tmp_path):
    written = plots.make_plots(run, tmp_path / "doc", "tdc")
    table = run / "spec" / "values.csv"
    ramps = [run / "spec" / "ramp" / corner / "command.log" for corner in CORNERS]
    assert written[tmp_path / "doc" / "transfer.png"] == [table, *ramps]
    assert written[tmp_path / "doc" / "dnl.png"] == [table, *ramps]
    assert len(written[tmp_path / "doc" / "model_dnl.png"]) == 1 + 3 * len(SAMPLE_SIGMAS)


def test_worst_sample_plotted(run, tmp_path, monkeypatch):
    drawn = []
    monkeypatch.setattr(plots, "plot_model", lambda samples, path, name: drawn.extend(samples))
    plots.make_plots(run, tmp_path / "doc", "tdc")
    worst = [plots.worst_sample(found) for found in drawn]
    assert [(sample.corner, sample.number) for sample in worst] == [(corner, 2) for corner in CORNERS]


def test_main_prints_inputs(run, tmp_path, capsys):
    assert plots.main([str(run), "--out", str(tmp_path / "doc"), "--run-name", "r7"]) == 0
    printed = capsys.readouterr().out
    assert str(run / "spec" / "ramp" / "ss_cold" / "command.log") in printed
    assert str(run / "spec" / "model" / "ff_hot_sample_3" / "command.log") in printed
    with Image.open(tmp_path / "doc" / "dnl.png") as image:
        assert "sign-off run r7" in image.text["Description"]


def test_samples_that_exist_are_used(run, tmp_path):
    for number in (1, 3):
        log = run / "spec" / "model" / f"tt_sample_{number}" / "command.log"
        log.unlink()
        log.parent.rmdir()
    written = plots.make_plots(run, tmp_path / "doc", "tdc")
    logs = written[tmp_path / "doc" / "model_dnl.png"]
    assert run / "spec" / "model" / "tt_sample_2" / "command.log" in logs
    assert len(logs) == 1 + 1 + 2 * len(SAMPLE_SIGMAS)


def test_other_variants_ignored(run, tmp_path):
    write_log(run / "spec" / "ramp" / "tt_fs_mhz_500", {"code_errors": 3})
    write_log(run / "spec" / "ramp" / "tt_rngv_1_dtlo_-1.7n", {})
    plots.make_plots(run, tmp_path / "doc", "tdc")


# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, name", [
    ("ramp/tt", "edge7_ps"),
    ("ramp/ss_cold", "dnl14"),
    ("ramp/ff_hot", "lsb_ps"),
    ("ramp/tt", "dnl_abs_max"),
    ("model/ss_cold_sample_2", "dnl5_sigma"),
    ("model/tt_sample_1", "dnl1_mean"),
    ("model/ff_hot_sample_3", "dnl_3sigma"),
])
def test_missing_figure_fails(run, tmp_path, bench, name):
    log = run / "spec" / bench / "command.log"
    drop_figure(log, name)
    with pytest.raises(plots.PlotError, match=f"holds no {name}$"):
        plots.make_plots(run, tmp_path / "doc", "tdc")
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("text", ["n/a", "nan", "inf"])
def test_unparsed_figure_fails(run, tmp_path, text):
    set_figure(run / "spec" / "ramp" / "tt" / "command.log", "edge4_ps", text)
    with pytest.raises(plots.PlotError, match="edge4_ps"):
        plots.make_plots(run, tmp_path / "doc", "tdc")


@pytest.mark.parametrize("part", ["spec/ramp/ss_cold/command.log", "spec/values.csv",
                                  "spec/model/ff_hot_sample_2/command.log"])
def test_missing_file_fails(run, tmp_path, part):
    (run / part).unlink()
    with pytest.raises(plots.PlotError, match="is missing"):
        plots.make_plots(run, tmp_path / "doc", "tdc")


def test_missing_ramp_folder_fails(run, tmp_path):
    folder = run / "spec" / "ramp" / "ff_hot"
    (folder / "command.log").unlink()
    folder.rmdir()
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.make_plots(run, tmp_path / "doc", "tdc")


def test_corner_without_samples_fails(run, tmp_path):
    for number in (1, 2, 3):
        folder = run / "spec" / "model" / f"ss_cold_sample_{number}"
        (folder / "command.log").unlink()
        folder.rmdir()
    with pytest.raises(plots.PlotError, match="no sample at ss_cold"):
        plots.make_plots(run, tmp_path / "doc", "tdc")


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "doc")]) == 1
    assert "is not a folder" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_table_disagreeing_with_bench_fails(run, tmp_path):
    table = run / "spec" / "values.csv"
    lines = table.read_text().splitlines()
    lines = [line.replace(line.split(",")[2], "0.9") if line.startswith("dnl_fine,tt,") else line
             for line in lines]
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="dnl_fine at tt"):
        plots.make_plots(run, tmp_path / "doc", "tdc")


def test_figure_printed_twice_fails(run, tmp_path):
    log = run / "spec" / "ramp" / "tt" / "command.log"
    log.write_text(log.read_text() + "dnl3 = 0.3000\n")
    with pytest.raises(plots.PlotError, match="dnl3 twice"):
        plots.make_plots(run, tmp_path / "doc", "tdc")


def test_falling_edges_fail(run, tmp_path):
    set_figure(run / "spec" / "ramp" / "tt" / "command.log", "edge9_ps", "-500.000")
    with pytest.raises(plots.PlotError, match="fall with code"):
        plots.make_plots(run, tmp_path / "doc", "tdc")
