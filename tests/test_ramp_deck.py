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


# ----------------------------------------------------------------------------
# Span of each corner
# ----------------------------------------------------------------------------

from tdcmeas import rampbench  # noqa: E402


def clear_signoff(monkeypatch):
    for key in list(__import__("os").environ):
        if key.startswith("SIGNOFF_"):
            monkeypatch.delenv(key)


@pytest.mark.parametrize("corner", sorted(rampbench.SPANS))
def test_corner_takes_its_own_span(monkeypatch, corner):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    values, given = rampbench.settings(DECK.read_text())
    assert (values["dtlo"], values["dthi"]) == rampbench.SPANS[corner]
    assert not given


def test_deck_span_holds_every_corner_span(monkeypatch):
    clear_signoff(monkeypatch)
    values, _ = rampbench.settings(DECK.read_text())
    low, high = rampbench.number(values["dtlo"]), rampbench.number(values["dthi"])
    for first, last in rampbench.SPANS.values():
        assert low <= rampbench.number(first) and rampbench.number(last) <= high
    lows = sorted(rampbench.number(first) for first, _ in rampbench.SPANS.values())
    assert lows[0] < lows[-1]


def test_span_given_by_the_run_stands(monkeypatch):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_DTLO", "-1.7n")
    monkeypatch.setenv("SIGNOFF_DTHI", "-0.9n")
    values, given = rampbench.settings(DECK.read_text())
    assert (values["dtlo"], values["dthi"]) == ("-1.7n", "-0.9n")
    assert given == {"dtlo": "-1.7n", "dthi": "-0.9n"}


def test_unknown_corner_keeps_the_deck_span(monkeypatch):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "nocorner")
    values, _ = rampbench.settings(DECK.read_text())
    assert (values["dtlo"], values["dthi"]) == ("-380p", "424p")


def test_fast_rate_takes_the_coarser_step(monkeypatch):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_FS_MHZ", "500")
    values, given = rampbench.settings(DECK.read_text())
    assert given["step"] == rampbench.FAST_STEP == values["step"]


def test_nominal_rate_keeps_the_deck_step(monkeypatch):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    values, given = rampbench.settings(DECK.read_text())
    assert values["step"] == "2p" and "step" not in given


def test_step_given_by_the_run_stands_at_the_fast_rate(monkeypatch):
    clear_signoff(monkeypatch)
    monkeypatch.setenv("SIGNOFF_FS_MHZ", "500")
    monkeypatch.setenv("SIGNOFF_STEP", "1p")
    values, given = rampbench.settings(DECK.read_text())
    assert values["step"] == given["step"] == "1p"
