# ----------------------------------------------------------------------------
# tapcap.py    wiring capacitance of each tap in an extraction
# ----------------------------------------------------------------------------
"""Sums the extracted capacitors on every tap of the delay line and prints
each tap side's wiring, with the coupling between tp and tn counted twice
because the two sides swing in opposite directions.

Usage: python3 -m tdcmeas.tapcap NETLIST"""

import re
import sys
from pathlib import Path

TAPS = 16
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([-+0-9.e]+)([fapnum]?)\S*\s*$", re.I)


class TapError(ValueError):
    pass


def capacitors(text):
    """(node, node, farad) of every two-terminal C line."""
    found = []
    for line in text.splitlines():
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise TapError(f"unreadable capacitor line: {line.strip()}")
        value = float(match[3]) * SCALE[match[4].lower()]
        found.append((match[1].lower(), match[2].lower(), value))
    return found


def tap_wiring(found):
    """Per tap k: (tp total, tn total, tp-tn coupling), in farad."""
    partners = {frozenset((f"tp{k}", f"tn{k}")): k for k in range(TAPS)}
    total, pair = {}, {}
    for first, second, value in found:
        for node in (first, second):
            total[node] = total.get(node, 0.0) + value
        k = partners.get(frozenset((first, second)))
        if k is not None:
            pair[k] = pair.get(k, 0.0) + value
    missing = [f"t{side}{k}" for k in range(TAPS) for side in "pn" if f"t{side}{k}" not in total]
    if missing:
        raise TapError(f"no capacitor on {', '.join(missing)}")
    return [(total[f"tp{k}"], total[f"tn{k}"], pair.get(k, 0.0)) for k in range(TAPS)]


def main(path):
    path = Path(path)
    if not path.is_file():
        raise TapError(f"{path}: no such file")
    wiring = tap_wiring(capacitors(path.read_text(errors="replace")))

    # partner coupling counted twice
    sides = {"tp": [], "tn": []}
    for k, (positive, negative, coupling) in enumerate(wiring):
        sides["tp"].append(positive + coupling)
        sides["tn"].append(negative + coupling)
        print(f"tap{k}_tp_ff = {(positive + coupling) * 1e15:.3f}")
        print(f"tap{k}_tn_ff = {(negative + coupling) * 1e15:.3f}")
        print(f"tap{k}_coupling_ff = {coupling * 1e15:.3f}")

    for side, values in sides.items():
        print(f"{side}_mean_ff = {sum(values) / TAPS * 1e15:.3f}")
        print(f"{side}_max_ff = {max(values) * 1e15:.3f}")
    spread = max(max(values) - min(values) for values in sides.values())
    print(f"tap_wiring_max_ff = {max(max(values) for values in sides.values()) * 1e15:.3f}")
    print(f"tap_wiring_spread_ff = {spread * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1]))
    except (IndexError, TapError) as error:
        print(f"tapcap: {error or 'usage: python3 -m tdcmeas.tapcap NETLIST'}", file=sys.stderr)
        sys.exit(1)
