# ----------------------------------------------------------------------------
# rampbench.py    ramp deck run in segments side by side
# ----------------------------------------------------------------------------
"""Sign-off command bench of the whole-converter ramp. It splits the ramp of
benches/ramp.sp into segments, runs each as its own ngspice process on one
thread, joins their conversions in order and prints the ramp figures.
Beside the segments it runs the routed encoder on the kit's cells at the
same corner and sample rate (benches/encoder_power.sp), and the power that
it prints is the analog top's and the encoder's together.

Usage, from the project root with the sign-off variables set:
    python3 -m tdcmeas.rampbench benches/ramp.sp
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import encoder_power, ramp

SEGMENTS = 4
# conversions run ahead of each segment and dropped, so that no segment's
# first conversion starts from the operating point
WARM = 2
ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*mismatched xspice.*|.*unable to open.*|.*simulation\(s\) aborted.*)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(word):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise ValueError(f"'{word}' is not a plain number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def defaults(text):
    """The deck's plain .param defaults, by lower-case name."""
    found = {}
    for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text):
        found[name.lower()] = value
    return found


# Ramp span of each corner: code edges 1 to 15 of the drawn core with about
# 2.6 LSB to spare at each end, from the whole-converter ramps at tt and
# ff_hot and from the model and the top edge of a ramp at ss_cold, moved
# 16 ps later for the two-stage sampler, whose edges lie 10 to 20 ps later
# (ramp at tt in 20 ps steps, model at ss_cold). The ramp's 20 ps largest
# step puts its edges up to 0.35 LSB later than the model's at ss_cold,
# where 2.3 LSB from the model left 1.95. The deck's own dtlo and dthi hold
# the union, for a corner not listed here, and a span that the sign-off run
# sets stands over both.
SPANS = {
    "tt":      ("-270p", "424p"),
    "ss_cold": ("-380p", "388p"),
    "ff_hot":  ("-224p", "412p"),
}


# Above 250 MS/s the rows count code errors and jump errors alone, which a
# 4 ps step resolves at an LSB of 33 ps or more; the DNL rows keep the
# deck's 2 ps at 250 MS/s.
FAST_STEP = "4p"


def settings(text, corner=None):
    """Deck defaults with the corner's span and the sign-off tool's
    conditions laid over them."""
    values = defaults(text)
    given = {}
    for key, value in os.environ.items():
        name = key.removeprefix("SIGNOFF_").lower()
        if key.startswith("SIGNOFF_") and name in values and name != "vdd":
            given[name] = value
    corner = corner or os.environ.get("SIGNOFF_CORNER")
    if corner in SPANS and not {"dtlo", "dthi"} & set(given):
        values["dtlo"], values["dthi"] = SPANS[corner]
    if number(given.get("fs_mhz", values["fs_mhz"])) > 250 and "step" not in given:
        given["step"] = FAST_STEP
    return values | given, given


def plan(dtlo, step, count, jumps, segments=SEGMENTS):
    """(first ramp conversion, ramp conversions, jumps) of each segment."""
    total = count + jumps
    share = math.ceil(total / segments)
    parts, first = [], 0
    for index in range(segments):
        last = index == segments - 1
        size = count - first if last else min(share, count - first)
        if size <= 0 and not last:
            continue
        parts.append((first, size, jumps if last else 0))
        first += size
    return parts


def deck(root, body, header, netlist, overrides):
    lines = [f"* ramp segment", f".include {header}", f".include {netlist}", f".include {root}/cells/tdc_analog.spice"]
    lines += body.split("\n")[1:]
    lines += [f".param {name}={value}" for name, value in overrides.items()]
    # ngspice can lose one of the last parameters after a redefinition, so
    # spares stand last
    lines.append(".param " + " ".join(f"ramp_spare{n}=0" for n in range(20)))
    return "\n".join(lines) + "\n.end\n"


class SegmentError(RuntimeError):
    pass


def simulate(path, work, extra=None, segments=SEGMENTS):
    """Runs the deck in segments under the sign-off conditions, with extra
    parameters laid over them, and joins the conversions. Returns dt and
    codes (the ramp, then the jumps), the ramp and jump counts, the period and
    the segments' mean power weighted by their ramp length."""
    root = Path.cwd()
    text = Path(path).read_text()
    values, given = settings(text)
    given |= extra or {}
    values |= given
    dtlo, dthi, step = (number(values[name]) for name in ("dtlo", "dthi", "step"))
    jumps = int(number(values["njump"]))
    count = int(round((dthi - dtlo) / step)) + 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # one deck a segment
    processes = []
    for index, (first, size, jump) in enumerate(plan(dtlo, step, count, jumps, segments)):
        folder = work / f"segment{index}"
        folder.mkdir(parents=True, exist_ok=True)
        overrides = dict(given)
        overrides |= {"dtlo": f"{dtlo + (first - WARM) * step:.6e}", "dthi": f"{dtlo + (first + size - 1) * step:.6e}",
                      "nramp": str(size + WARM), "njump": str(jump)}
        (folder / "run.sp").write_text(deck(root, text, header, netlist, overrides))
        log = open(folder / "run.log", "w")
        processes.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))

    # wait for all, then judge each log
    failed = []
    for folder, log, process in processes:
        process.wait()
        log.close()
        problems = ERRORS.findall((folder / "run.log").read_text(errors="replace"))
        if process.returncode or problems:
            failed.append(f"{folder.name}: exit {process.returncode}, {problems[:2]}")
    if failed:
        raise SegmentError("ramp segments failed: " + "; ".join(failed))

    # join in order
    dt, codes, powers, weights = [], [], [], []
    jump_dt, jump_codes, period = np.array([]), np.array([], dtype=int), None
    for folder, _, _ in processes:
        part_dt, part_codes, size, jump, period, power = ramp.segment(folder, WARM)
        dt.append(part_dt[:size])
        codes.append(part_codes[:size])
        if jump:
            jump_dt, jump_codes = part_dt[size:], part_codes[size:]
        powers.append(power)
        weights.append(size)
    dt, codes = np.concatenate(dt + [jump_dt]), np.concatenate(codes + [jump_codes])
    steps = np.diff(dt[:count])
    if dt.size != count + jumps or np.any(np.abs(steps - step) > 0.05 * step):
        raise SegmentError(f"ramp segments do not join: {dt.size} conversions, steps {steps.min():.3e} to {steps.max():.3e} s")
    return dt, codes, count, jumps, period, float(np.average(powers, weights=weights)), len(processes)


def main(path):
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    encoder = None
    try:
        # the encoder's run is short and goes alongside the segments
        values, _ = settings(Path(path).read_text())
        cells, wiring = encoder_power.prepare(work / "encoder", os.environ["SIGNOFF_HEADER"],
                                              {"fs_mhz": values["fs_mhz"]})
        encoder = encoder_power.start(work / "encoder")
        dt, codes, count, jumps, period, power, segments = simulate(path, work)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        encoder_w = encoder_power.result(work / "encoder", *encoder)
        both = resource.getrusage(resource.RUSAGE_CHILDREN)
    except (SegmentError, ramp.RampError, encoder_power.EncoderPowerError) as error:
        print(error, file=sys.stderr)
        return 1
    finally:
        if encoder and encoder[1].poll() is None:
            encoder[1].kill()

    ramp.report(dt, codes, count, jumps, period)
    print(f"analog_power_mw = {power * 1e3:.4f}")
    print(f"encoder_power_mw = {encoder_w * 1e3:.4f}")
    print(f"power_mw = {(power + encoder_w) * 1e3:.4f}")
    print(f"encoder_cells = {cells}")
    print(f"encoder_wiring_pf = {wiring * 1e12:.4f}")
    print(f"ramp_conversions = {count}")
    simulated = count + jumps + WARM * segments
    print(f"cpu_s_per_conversion = {(used.ru_utime + used.ru_stime) / simulated:.3f}")
    print(f"encoder_cpu_s = {both.ru_utime + both.ru_stime - used.ru_utime - used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
