# ----------------------------------------------------------------------------
# make_plots.py    datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
"""Generator of the datasheet plots transfer.png, dnl.png and model_dnl.png in
doc/. The three PNG files are generated from the output folder of one sign-off
run and are not edited by hand. Rerun this script after a new run instead.

Usage, from the project root:
    python3 doc/make_plots.py [RUN] [--out DIR] [--run-name NAME]

RUN is the run's output folder (build/signoff/tdc if omitted), DIR the folder
the plots are written to (doc) and NAME the run named in each title (the name
of RUN).
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
CODES = 16
DNL_LIMIT = 0.5
MODEL_LIMIT = 0.7
SIZE = (5.0, 3.2)
DPI = 100
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S.*?)\s*$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder
# ----------------------------------------------------------------------------

class Bench:
    """Figures printed by one run of a command bench, from its command.log."""

    def __init__(self, folder):
        self.log = folder / "command.log"
        if not self.log.is_file():
            raise PlotError(f"{self.log} is missing")
        self.figures = {}
        for line in self.log.read_text(errors="replace").splitlines():
            match = LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            if self.figures.get(name, text) != text:
                raise PlotError(f"{self.log} prints {name} twice, as {self.figures[name]} and {text}")
            self.figures[name] = text

    def value(self, name):
        if name not in self.figures:
            raise PlotError(f"{self.log} holds no {name}")
        text = self.figures[name]
        try:
            number = float(text)
        except ValueError:
            raise PlotError(f"{self.log} gives {name} as '{text}', not a number") from None
        if not math.isfinite(number):
            raise PlotError(f"{self.log} gives {name} as {text}")
        return number

    def series(self, template, count):
        return [self.value(template.format(k)) for k in range(1, count + 1)]


@dataclass
class Table:
    """Rows of the run's values.csv, by row name and place."""

    path: Path
    values: dict

    @classmethod
    def read(cls, run):
        path = run / "spec" / "values.csv"
        if not path.is_file():
            raise PlotError(f"{path} is missing")
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            absent = {"row", "where", "value"} - set(reader.fieldnames or ())
            if absent:
                raise PlotError(f"{path} has no column {', '.join(sorted(absent))}")
            values = {(line["row"], line["where"]): line["value"] for line in reader}
        return cls(path, values)

    def check(self, row, where, printed):
        """Fails unless the table's value matches the one the bench printed."""
        if (row, where) not in self.values:
            raise PlotError(f"{self.path} holds no row {row} at {where}")
        text = self.values[(row, where)]
        try:
            listed = float(text)
        except ValueError:
            raise PlotError(f"{self.path} gives {row} at {where} as '{text}', not a number") from None
        if not math.isclose(listed, printed, rel_tol=1e-3, abs_tol=1e-4):
            raise PlotError(f"{self.path} gives {row} at {where} as {text}, but its bench printed {printed:g}")


@dataclass
class Ramp:
    corner: str
    log: Path
    edges: list
    dnl: list
    lsb: float


@dataclass
class Sample:
    corner: str
    number: int
    log: Path
    mean: list
    sigma: list
    dnl_3sigma: float


def read_ramp(run, corner, table):
    bench = Bench(run / "spec" / "ramp" / corner)
    edges = bench.series("edge{}_ps", CODES - 1)
    dnl = bench.series("dnl{}", CODES - 2)
    lsb = bench.value("lsb_ps")
    worst = bench.value("dnl_abs_max")
    if any(later < earlier for earlier, later in zip(edges, edges[1:])):
        raise PlotError(f"{bench.log} gives code edges that fall with code")
    if lsb <= 0:
        raise PlotError(f"{bench.log} gives lsb_ps as {lsb:g}")
    if not math.isclose(max(abs(value) for value in dnl), worst, abs_tol=2e-4):
        raise PlotError(f"{bench.log} gives dnl_abs_max as {worst:g}, which is not the largest |dnl|")
    table.check("dnl_fine", corner, worst)
    return Ramp(corner, bench.log, edges, dnl, lsb)


def read_sample(folder, corner, number, table):
    bench = Bench(folder)
    sample = Sample(corner, number, bench.log,
                    bench.series("dnl{}_mean", CODES - 2),
                    bench.series("dnl{}_sigma", CODES - 2),
                    bench.value("dnl_3sigma"))
    if min(sample.sigma) < 0:
        raise PlotError(f"{bench.log} gives a negative sigma")
    table.check("dnl_3sigma_model", f"{corner} sample {number}", sample.dnl_3sigma)
    return sample


def read_samples(run, corner, table):
    """Every model sample run at the corner, in order of sample number."""
    folder = run / "spec" / "model"
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    found = []
    for path in folder.iterdir():
        match = re.fullmatch(rf"{corner}_sample_(\d+)", path.name)
        if match and path.is_dir():
            found.append((int(match[1]), path))
    if not found:
        raise PlotError(f"{folder} holds no sample at {corner}")
    return [read_sample(path, corner, number, table) for number, path in sorted(found)]


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def new_figure(title, run_name):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(f"{title}, from sign-off run {run_name}", fontsize=9)
    axes.tick_params(labelsize=8)
    axes.grid(True, color="0.88", linewidth=0.6)
    axes.set_axisbelow(True)
    return figure, axes


def save(figure, path, run_name):
    # Software is dropped because it carries the matplotlib version, which
    # would change the file between machines with the same inputs.
    metadata = {"Software": None,
                "Description": f"Generated by doc/make_plots.py from sign-off run {run_name}"}
    figure.tight_layout(pad=0.4)
    figure.savefig(path, dpi=DPI, metadata=metadata)
    plt.close(figure)


def limit_lines(axes, limit, largest):
    """Dashed limits, with room below the lower one for the legend."""
    for level in (limit, -limit):
        axes.axhline(level, color="0.35", linestyle="--", linewidth=0.9)
    bound = max(1.6 * limit, 1.15 * largest)
    axes.set_ylim(-bound, bound)
    return axes.lines[-1], f"limit \u00b1{limit:g} LSB"


def plot_transfer(ramps, path, run_name):
    widest = max(ramps, key=lambda ramp: ramp.edges[-1] - ramp.edges[0])
    low = widest.edges[0] - 2 * widest.lsb
    high = widest.edges[-1] + 2 * widest.lsb

    # Corners differ in offset as well as in LSB, so a narrower corner can
    # still reach past the widest one. The span is then widened to keep one
    # LSB of that corner's outer codes in view.
    low = min([low] + [ramp.edges[0] - ramp.lsb for ramp in ramps])
    high = max([high] + [ramp.edges[-1] + ramp.lsb for ramp in ramps])

    figure, axes = new_figure("Transfer", run_name)
    for ramp in ramps:
        axes.step([low, *ramp.edges, high], [*range(CODES), CODES - 1], where="post",
                  color=COLOURS[ramp.corner], linewidth=1.1,
                  label=f"{ramp.corner}, LSB {ramp.lsb:.1f} ps")
    axes.set_xlim(low, high)
    axes.set_ylim(-0.5, CODES - 0.5)
    axes.set_yticks(range(0, CODES, 3))
    axes.set_xlabel("STOP minus START, dt (ps)", fontsize=8)
    axes.set_ylabel("Code", fontsize=8)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path, run_name)


def plot_dnl(ramps, path, run_name):
    codes = range(1, CODES - 1)
    figure, axes = new_figure("DNL at 250 MS/s", run_name)
    handles = [axes.plot(codes, ramp.dnl, marker="o", markersize=3.5, linewidth=1.0,
                         color=COLOURS[ramp.corner])[0] for ramp in ramps]
    labels = [ramp.corner for ramp in ramps]
    largest = max(abs(value) for ramp in ramps for value in ramp.dnl)
    limit, text = limit_lines(axes, DNL_LIMIT, largest)
    axes.set_xticks(codes)
    axes.set_xlabel("Code", fontsize=8)
    axes.set_ylabel("DNL (LSB)", fontsize=8)
    axes.legend([*handles, limit], [*labels, text], fontsize=7, ncol=4, loc="lower center")
    save(figure, path, run_name)


def worst_sample(found):
    return max(found, key=lambda sample: sample.dnl_3sigma)


def plot_model(samples, path, run_name):
    """Plots, at each corner, the sample with the largest dnl_3sigma."""
    counts = [len(found) for found in samples]
    samples = [worst_sample(found) for found in samples]
    codes = range(1, CODES - 1)
    figure, axes = new_figure("Model DNL, mean \u00b1 3 sigma", run_name)
    handles = []
    for shift, sample in zip((-0.22, 0.0, 0.22), samples):
        handles.append(axes.errorbar([code + shift for code in codes], sample.mean,
                                     yerr=[3 * sigma for sigma in sample.sigma],
                                     fmt="o", markersize=3, elinewidth=1.0, capsize=2,
                                     color=COLOURS[sample.corner]))
    labels = [f"{sample.corner}, sample {sample.number} (worst of {count})"
              for sample, count in zip(samples, counts)]
    largest = max(abs(mean) + 3 * sigma for sample in samples
                  for mean, sigma in zip(sample.mean, sample.sigma))
    limit, text = limit_lines(axes, MODEL_LIMIT, largest)
    axes.set_xticks(codes)
    axes.set_xlabel("Code", fontsize=8)
    axes.set_ylabel("DNL (LSB)", fontsize=8)
    axes.legend([*handles, limit], [*labels, text], fontsize=7, ncol=2, loc="lower center")
    save(figure, path, run_name)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def make_plots(run, out, run_name):
    """Reads every input before the first plot is written, so that a bad run
    leaves the old plots in place. Returns the files read for each plot."""
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise PlotError(f"{run} is not a folder")
    table = Table.read(run)
    ramps = [read_ramp(run, corner, table) for corner in CORNERS]
    samples = [read_samples(run, corner, table) for corner in CORNERS]

    out.mkdir(parents=True, exist_ok=True)
    plot_transfer(ramps, out / "transfer.png", run_name)
    plot_dnl(ramps, out / "dnl.png", run_name)
    plot_model(samples, out / "model_dnl.png", run_name)

    ramp_logs = [ramp.log for ramp in ramps]
    sample_logs = [sample.log for found in samples for sample in found]
    return {out / "transfer.png": [table.path, *ramp_logs],
            out / "dnl.png": [table.path, *ramp_logs],
            out / "model_dnl.png": [table.path, *sample_logs]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "tdc",
                        help="output folder of the sign-off run (build/signoff/tdc)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the plots (doc)")
    parser.add_argument("--run-name", help="run named in the titles (the name of the run folder)")
    options = parser.parse_args(argv)
    run_name = options.run_name or options.run.resolve().name

    try:
        written = make_plots(options.run, options.out, run_name)
    except PlotError as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    for plot, inputs in written.items():
        print(f"{plot} from")
        for path in inputs:
            print(f"    {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
