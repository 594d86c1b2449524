# ----------------------------------------------------------------------------
# modelbench.py    model and agree benches of the real-number model
# ----------------------------------------------------------------------------
"""Sign-off command benches of the real-number model.

model   with a mismatch sample, runs the line, tree and sampler decks with the
        sample's mismatch and with nominal devices, prints the block sigmas,
        writes the model's parameters (nominal times) and runs the model's
        Monte Carlo. Without a sample, runs the nominal decks alone and prints
        the nominal model's DNL over its own fine ramp.
agree   runs the same decks with nominal devices alone at the corner, sets the
        model from them, and compares its code edges with a whole-converter
        ramp in 4 ps steps at a 2 ps largest time step.

Usage, from the project root with the sign-off variables set:
    python3 -m tdcmeas.modelbench model|agree
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import mismatch, ramp, rampbench, transfer
from .mismatch import TAPS, MismatchError

DECKS = {
    "line":    ("benches/mm_line.sp", {}),
    "coarse":  ("benches/mm_line.sp", {"rngv": "1", "tlen": "2n"}),
    "tree":    ("benches/mm_tree.sp", {}),
    "sampler": ("benches/mm_sampler.sp", {}),
}
LONGEST = "sampler"
SOURCES = ["model/tdc_model.sv", "rtl/tdc_encoder.sv"]
TRIALS = 2000
SEED = 7321
# the model's own ramp, fine enough that its edges are exact to 0.1 ps
MODEL_STEP_PS = 0.2
RAMP_DECK = "benches/ramp.sp"
AGREE_RAMP = {"step": "4p", "tmax": "2p", "njump": "0"}
# The agree ramp costs about 20 s of CPU a conversion and runs late in the
# sign-off run, when the machine has cores to spare, so it runs in twelve
# segments, beside the block decks.
AGREE_SEGMENTS = 12
ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*measure.*failed.*)$")
FIGURE = re.compile(r"(?m)^(\w+) = ([-+0-9.eE]+)$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def nominal_only(text):
    """The deck with its mismatch pass taken out, for a run without a draw."""
    if "while pass < 2" in text:
        text = text.replace("while pass < 2", "while pass < 1", 1)
        text = text.replace("    set tag = mm\n", "    set tag = nom\n", 1)
        return text
    lines = text.split("\n")
    control = lines.index(".control")
    first = next(n for n in range(control, len(lines)) if lines[n].startswith("tran "))
    last = next(n for n in range(first, len(lines)) if lines[n].strip() == "reset")
    return "\n".join(lines[:first] + lines[last + 1:])


def block_deck(text, header, netlist, overrides):
    title, body = text.split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += body.split("\n")
    lines += [f".param {name}={value}" for name, value in overrides.items()]
    lines.append(".param " + " ".join(f"block_spare{n}=0" for n in range(10)))
    return "\n".join(lines) + "\n.end\n"


def run_blocks(work, drawn):
    """Runs the block decks, at most two ngspice processes at once, and
    returns the values of each log by deck."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    started = {}
    for name, (path, overrides) in DECKS.items():
        folder = work / name
        folder.mkdir(parents=True, exist_ok=True)
        text = Path(path).read_text()
        if not drawn:
            text = nominal_only(text)
        (folder / "run.sp").write_text(block_deck(text, header, netlist, overrides))
        started[name] = folder

    # The sampler deck takes longest, so the short decks run one after
    # another beside it.
    def launch(name):
        log = open(started[name] / "run.log", "w")
        return log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=started[name],
                                     stdout=log, stderr=subprocess.STDOUT)

    processes = {LONGEST: launch(LONGEST)}
    for name in started:
        if name != LONGEST:
            processes[name] = launch(name)
            processes[name][1].wait()
    processes[LONGEST][1].wait()

    failed, found = [], {}
    for name, (log, process) in processes.items():
        log.close()
        text = (started[name] / "run.log").read_text(errors="replace")
        problems = ERRORS.findall(text)
        if process.returncode or problems:
            failed.append(f"{name}: exit {process.returncode}, {problems[:2]}")
        found[name] = mismatch.log_values(text)
    if failed:
        raise BenchError("block runs failed: " + "; ".join(failed))
    return found


def series(found, prefix, tag, count=TAPS, suffix=""):
    values, seen = found
    return mismatch.pick(values, seen, [f"{prefix}{k}_{tag}{suffix}" for k in range(count)])


def single(found, name):
    values, seen = found
    return float(mismatch.pick(values, seen, [name])[0])


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

def parameters(found, tag):
    """Model times in ps from the block runs of one tag."""
    scale = 1e12
    result = {}
    for name, key in (("line", "delay_fine"), ("coarse", "delay_coarse")):
        start, entry = single(found[name], f"start_{tag}"), single(found[name], f"input_{tag}")
        taps = series(found[name], "tap", tag)
        delays = np.diff(np.r_[entry, taps])
        if np.any(delays <= 0):
            raise BenchError(f"the {name} run's tap times are not in order")
        if name == "line":
            result["start_insertion"] = (entry - start) * scale
        result[key] = delays * scale
    stop, entry = single(found["tree"], f"stop_{tag}"), single(found["tree"], f"input_{tag}")
    result["stop_insertion"] = (entry - stop) * scale
    result["leaf"] = (series(found["tree"], "leaf", tag) - entry) * scale
    bracket = series(found["sampler"], "bracket", tag, suffix="_ps")
    if np.any(np.abs(bracket) > mismatch.BRACKET_MAX_PS):
        raise BenchError(f"a sampler aperture of the {tag} pass is not resolved")
    # The model's aperture is taken against the line run's tap crossings, so
    # the nominal pass adds the delay that the fired samplers give their tap
    # when every clock comes at once (the sampler deck's common-clock runs).
    result["aperture"] = series(found["sampler"], "aperture", tag, suffix="_ps")
    if tag == "nom":
        result["aperture"] = result["aperture"] + series(found["sampler"], "fired", tag, suffix="_ps")
    for name, value in result.items():
        if not np.all(np.isfinite(value)):
            raise BenchError(f"model parameter {name} is not a number")
    return result


def write_parameters(path, result, origin):
    lines = [f"# tdc_model parameters in ps, {origin}", "# written by tdcmeas.modelbench"]
    for name in ("start_insertion", "stop_insertion", "delay_fine", "delay_coarse", "leaf", "aperture"):
        value = np.atleast_1d(result[name])
        lines.append(f"{name:<16} " + " ".join(f"{number:.4f}" for number in value))
    lines.append(f"{'latch':<16} 150")
    Path(path).write_text("\n".join(lines) + "\n")


def compile_bench(work, bench):
    target = work / f"{Path(bench).stem}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), *SOURCES, bench]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"iverilog failed on {bench}: {done.stderr.strip()[:400]}")
    return target


def run_vvp(target, *arguments, timeout=600):
    done = subprocess.run(["vvp", "-n", str(target), *arguments], capture_output=True, text=True, timeout=timeout)
    if done.returncode or "FATAL" in done.stdout or "FATAL" in done.stderr:
        raise BenchError(f"{target.name} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return done.stdout


def model_ramp(work, dtlo, dthi):
    target = compile_bench(work, "benches/tb_model_ramp.sv")
    output = run_vvp(target, f"+tdc_params={work / 'tdc_model.params'}", f"+dtlo={dtlo * 1e12:.4f}",
                     f"+dthi={dthi * 1e12:.4f}", f"+step={MODEL_STEP_PS}")
    rows = re.findall(r"(?m)^\s*([-+0-9.eE]+) (\d+)\s*$", output)
    expected = int(round((dthi - dtlo) * 1e12 / MODEL_STEP_PS)) + 1
    if len(rows) != expected:
        raise BenchError(f"the model's ramp read {len(rows)} conversions, not {expected}")
    dt = np.array([float(row[0]) for row in rows]) * 1e-12
    codes = np.array([int(row[1]) for row in rows])
    return transfer.analyse(dt, codes)


# ----------------------------------------------------------------------------
# model bench
# ----------------------------------------------------------------------------

def level_sigmas(found):
    """Sigma of the delay added by each STOP tree driver, by level, from the
    sample's differences to nominal."""
    differences = {}
    for tag in mismatch.TAGS:
        entry = single(found, f"input_{tag}")
        branch = series(found, "branch", tag, 2)
        group = series(found, "group", tag, 4)
        leaf = series(found, "leaf", tag)
        differences[tag] = {
            "branch": branch - entry,
            "group": group - branch[np.arange(4) // 2],
            "leaf": leaf - group[np.arange(TAPS) // 4],
        }
    return {level: float(np.std(differences["mm"][level] - differences["nom"][level], ddof=1))
            for level in ("branch", "group", "leaf")}


def print_result(result, figure):
    scale = 1e12
    first = 1 if result.name == "cell" else 0
    for k, difference in enumerate(result.difference, first):
        print(f"{result.name}{k}_diff_ps = {difference * scale:+.4f}")
    if not result.drawn:
        raise MismatchError(f"every {result.name} equals nominal, so the run drew no mismatch")
    index, spread = result.worst
    print(f"{figure}_shift_ps = {result.shift * scale:+.4f}")
    print(f"{figure}_worst_index = {index + first}")
    print(f"{figure}_sigma_ps = {result.sigma * scale:.4f}")
    print(f"{figure}_sigma_lsb = {result.sigma / result.lsb:.5f}")


def sample(work):
    found = run_blocks(work, drawn=True)
    cell = mismatch.line(*found["line"])
    skew = mismatch.tree(*found["tree"], cell.lsb)
    aperture = mismatch.sampler(*found["sampler"])
    lsb = cell.lsb
    print(f"lsb_ps = {lsb * 1e12:.4f}")
    print_result(cell, "cell")
    print_result(skew, "skew")
    print_result(aperture, "aperture")
    levels = level_sigmas(found["tree"])
    for level, sigma in levels.items():
        print(f"skew_{level}_sigma_ps = {sigma * 1e12:.4f}")

    # this sample's code widths against nominal, from the block differences
    edge_shift = np.r_[0.0, np.cumsum(cell.difference)] + aperture.difference - skew.difference
    width_shift = np.diff(edge_shift) / lsb
    for k in (3, 7, 11):
        print(f"code{k}_sample_lsb = {width_shift[k]:+.5f}")

    # model at the corner, nominal means and the sample's sigmas
    write_parameters(work / "tdc_model.params", parameters(found, "nom"),
                     f"nominal block runs at the {os.environ.get('SIGNOFF_CORNER', 'given')} corner")
    settings = {"trials": TRIALS, "seed": SEED, "sigma_cell": cell.sigma * 1e12, "sigma_aperture": aperture.sigma * 1e12,
                "sigma_branch": levels["branch"] * 1e12, "sigma_group": levels["group"] * 1e12,
                "sigma_leaf": levels["leaf"] * 1e12}
    (work / "monte_carlo.txt").write_text("".join(f"{name} {value}\n" for name, value in settings.items()))
    target = compile_bench(work, "benches/tb_model_mc.sv")
    output = run_vvp(target, f"+tdc_params={work / 'tdc_model.params'}", f"+mc={work / 'monte_carlo.txt'}")
    figures = dict(FIGURE.findall(output))
    needed = ["nominal_dnl_abs_max", "model_trials", "dnl_3sigma", "dnl_3sigma_code"]
    needed += [f"dnl{k}_{part}" for k in range(1, TAPS - 1) for part in ("mean", "sigma")]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise BenchError(f"the Monte Carlo printed no {', '.join(missing[:4])}")
    if int(figures["model_trials"]) < 1000:
        raise BenchError(f"the Monte Carlo ran {figures['model_trials']} trials")
    for name in needed:
        print(f"{name} = {figures[name]}")
    for k in (3, 7, 11):
        print(f"code{k}_sigma_lsb = {figures[f'dnl{k}_sigma']}")
    return 0


def worst(values):
    """Index and signed value of the entry of largest magnitude; the first
    one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no worst value of an empty or unreadable list")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def spread(values):
    """Largest less smallest of a list of times."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("no spread of fewer than two readable values")
    return float(np.max(values) - np.min(values))


def print_fired(found):
    """Range of the delay that the samplers, fired at once, add to their
    taps, as the nominal pass of the sampler deck gives it."""
    fired = series(found["sampler"], "fired", "nom", suffix="_ps")
    print(f"fired_min_ps = {float(np.min(fired)):.3f}")
    print(f"fired_max_ps = {float(np.max(fired)):.3f}")


def ramp_span():
    """dtlo and dthi of the ramp deck, with the sign-off conditions laid over them."""
    values, _ = rampbench.settings(Path(RAMP_DECK).read_text())
    return rampbench.number(values["dtlo"]), rampbench.number(values["dthi"])


def nominal(work):
    found = run_blocks(work, drawn=False)
    times = parameters(found, "nom")
    write_parameters(work / "tdc_model.params", times,
                     f"nominal block runs at the {os.environ.get('SIGNOFF_CORNER', 'given')} corner")
    values, seen = found["line"]
    print(f"lsb_ps = {mismatch.lsb(values, seen) * 1e12:.4f}")
    print(f"start_insertion_ps = {times['start_insertion']:.3f}")
    print(f"stop_insertion_ps = {times['stop_insertion']:.3f}")
    print(f"leaf_spread_ps = {spread(times['leaf']):.3f}")
    print(f"aperture_spread_ps = {spread(times['aperture']):.3f}")
    print_fired(found)

    result = model_ramp(work, *ramp_span())
    code, value = worst(result.dnl)
    print(f"model_lsb_ps = {result.lsb * 1e12:.4f}")
    print(f"model_offset_ps = {(result.edges[0] - result.lsb) * 1e12:.3f}")
    print(f"model_code_errors = {result.code_errors}")
    for k, dnl in enumerate(result.dnl, start=1):
        print(f"dnl{k}_nominal = {dnl:+.4f}")
    print(f"dnl_nominal_code = {code + 1}")
    print(f"dnl_nominal = {abs(value):.4f}")
    return 0


def model(work):
    # signoff sets no seed for a run without a mismatch sample
    if os.environ.get("SIGNOFF_SEED", "").strip():
        return sample(work)
    return nominal(work)


# ----------------------------------------------------------------------------
# agree bench
# ----------------------------------------------------------------------------

def edge_errors(model_edges, ramp_edges, lsb):
    """Model less transistor code edges, in s: each edge, the offset (mean)
    and the index of the worst."""
    model_edges, ramp_edges = np.asarray(model_edges, dtype=float), np.asarray(ramp_edges, dtype=float)
    if model_edges.size == 0 or model_edges.shape != ramp_edges.shape:
        raise BenchError(f"{model_edges.size} model edges against {ramp_edges.size} ramp edges")
    if not (np.all(np.isfinite(model_edges)) and np.all(np.isfinite(ramp_edges)) and lsb > 0):
        raise BenchError("an edge or the LSB is not a number")
    error = model_edges - ramp_edges
    index, _ = worst(error)
    return error, float(np.mean(error)), index


def agree(work):
    # the block decks and the transistor ramp run side by side
    dtlo, dthi = ramp_span()
    with ThreadPoolExecutor(max_workers=2) as pool:
        blocks = pool.submit(run_blocks, work, False)
        transistor_ramp = pool.submit(rampbench.simulate, RAMP_DECK, work / "ramp", AGREE_RAMP, AGREE_SEGMENTS)
        found = blocks.result()
        dt, codes, count, _, _, _, _ = transistor_ramp.result()
    times = parameters(found, "nom")
    write_parameters(work / "tdc_model.params", times,
                     f"nominal block runs at the {os.environ.get('SIGNOFF_CORNER', 'given')} corner")
    print(f"start_insertion_ps = {times['start_insertion']:.3f}")
    print(f"stop_insertion_ps = {times['stop_insertion']:.3f}")
    print_fired(found)

    # transistor edges, then the model's over the same span
    transistors = transfer.analyse(dt[:count], codes[:count])
    model_result = model_ramp(work, dtlo, dthi)

    lsb = transistors.lsb
    error, offset, index = edge_errors(model_result.edges, transistors.edges, lsb)
    for k, (ours, theirs, value) in enumerate(zip(model_result.edges, transistors.edges, error), start=1):
        print(f"edge{k}_model_ps = {ours * 1e12:.3f}")
        print(f"edge{k}_ramp_ps = {theirs * 1e12:.3f}")
        print(f"edge{k}_error_lsb = {value / lsb:+.4f}")
    print(f"ramp_lsb_ps = {lsb * 1e12:.4f}")
    print(f"model_lsb_ps = {model_result.lsb * 1e12:.4f}")
    print(f"ramp_code_errors = {transistors.code_errors}")
    print(f"offset_error_ps = {offset * 1e12:+.3f}")
    print(f"offset_error_lsb = {offset / lsb:+.4f}")
    print(f"shape_error_lsb = {float(np.max(np.abs(error - offset))) / lsb:.4f}")
    print(f"edge_error_index = {index + 1}")
    print(f"edge_error_ps = {abs(error[index]) * 1e12:.3f}")
    print(f"edge_error_lsb = {abs(error[index]) / lsb:.4f}")
    return 0


def main(mode):
    if mode not in ("model", "agree"):
        print("usage: python3 -m tdcmeas.modelbench model|agree", file=sys.stderr)
        return 2
    work = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        return model(work) if mode == "model" else agree(work)
    except (BenchError, MismatchError, transfer.TransferError, rampbench.SegmentError, ramp.RampError) as error:
        print(f"{mode}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) == 2 else ""))
