# ----------------------------------------------------------------------------
# test_ramp_deck.py    STOP train timing of the ramp deck at both rates
# ----------------------------------------------------------------------------
"""Evaluates the ramp deck's own parameter expressions and checks that the
jump trains take turns only where every train is low, and that the gap
conversion after the ramp has no STOP edge, at 250 and 500 MS/s."""

import re
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "ramp.sp"
EDGE = 50e-12          # rise and fall of every pulse source in the deck
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}


def expressions():
    text = DECK.read_text()
    params = dict(re.findall(r"(?m)^\.param\s+(\w+)=(\S+)", text))
    trains = dict(re.findall(r"(?m)^VSJ(\w)\s+\w+\s+0\s+pulse\(0 \{vdd\} \{tfirst\+jlo\+([\d.]+)\*\(jhi-jlo\)\}", text))
    return params, {name: float(share) for name, share in trains.items()}


def evaluate(params, overrides):
    values = {}

    def value(word):
        word = word.strip("{}")
        word = re.sub(r"(?<![\w.])(\d+(?:\.\d+)?(?:e-?\d+)?)([pnu])\b",
                      lambda m: f"({m.group(1)}*{SUFFIX[m.group(2)]})", word)
        return eval(word, {"floor": __import__("math").floor}, values)

    for name, word in params.items():
        values[name] = overrides.get(name, value(word))
    return values


@pytest.mark.parametrize("fs_mhz", [250, 500])
def test_trains_switch_where_all_are_low(fs_mhz):
    params, trains = expressions()
    assert sorted(trains) == ["A", "B", "C", "D", "E"]
    v = evaluate(params, {"fs_mhz": fs_mhz})
    tper, span = v["tper"], v["jhi"] - v["jlo"]
    phase = (v["tjump"] - v["tfirst"]) % tper      # switch instant after a START
    for name, share in trains.items():
        rise = v["jlo"] + share * span             # relative to its START
        high_until = rise + tper / 2 + EDGE        # end of the fall
        # low over the switch instant, with one edge to spare each side
        assert high_until + EDGE <= phase <= rise + tper - EDGE, (name, fs_mhz, phase)


@pytest.mark.parametrize("fs_mhz", [250, 500])
def test_gap_conversion_has_no_stop(fs_mhz):
    params, trains = expressions()
    v = evaluate(params, {"fs_mhz": fs_mhz})
    tper, span = v["tper"], v["jhi"] - v["jlo"]
    gap_start = v["tfirst"] + v["nramp"] * tper
    # the last ramp STOP has risen whole before the switch to low, and the
    # ramp train's next rise never comes through (a switch to low can only
    # make a falling edge)
    last_rise = v["tfirst"] + (v["nramp"] - 1) * (tper + v["step"]) + v["dtlo"]
    assert last_rise + EDGE < v["tswitch"] < last_rise + tper + v["step"]
    # the first jump STOP rises after the gap conversion's window closes
    first_jump = min(v["jlo"] + share * span for share in trains.values())
    assert v["tjump"] < gap_start + tper + first_jump
    assert gap_start + tper + first_jump >= gap_start + tper / 2
