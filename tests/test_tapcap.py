# ----------------------------------------------------------------------------
# test_tapcap.py    tap wiring sums of an extracted netlist
# ----------------------------------------------------------------------------

import pytest

from tdcmeas import tapcap


def netlist(extra=(), skip=None, ground=1e-15):
    lines = [".subckt tdc_delayline tp0 tn0 vdd vss"]
    for k in range(tapcap.TAPS):
        for side in "pn":
            if f"t{side}{k}" != skip:
                lines.append(f"Cw{side}{k} t{side}{k} vss {ground:.4e}")
    lines += list(extra)
    lines.append(".ends")
    return "\n".join(lines)


def run(tmp_path, capsys, text):
    path = tmp_path / "line.spice"
    path.write_text(text)
    assert tapcap.main(path) == 0
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_partner_coupling_counts_twice(tmp_path, capsys):
    figures = run(tmp_path, capsys, netlist(["Cx tp3 tn3 0.3f"]))
    assert figures["tap3_coupling_ff"] == pytest.approx(0.3)
    assert figures["tap3_tp_ff"] == pytest.approx(1.6)
    assert figures["tap3_tn_ff"] == pytest.approx(1.6)
    assert figures["tap2_tp_ff"] == pytest.approx(1.0)


def test_units_read_as_written(tmp_path, capsys):
    figures = run(tmp_path, capsys, netlist(["Cy tp5 vdd 500a", "Cz tn5 vdd 2e-16"]))
    assert figures["tap5_tp_ff"] == pytest.approx(1.5)
    assert figures["tap5_tn_ff"] == pytest.approx(1.2)


@pytest.mark.parametrize("order", [0, 1])
def test_spread_and_worst_in_both_orders(tmp_path, capsys, order):
    extras = ["Ca tp2 vdd 0.4f", "Cb tn9 vdd 0.1f"]
    if order:
        extras.reverse()
    figures = run(tmp_path, capsys, netlist(extras))
    assert figures["tap_wiring_max_ff"] == pytest.approx(1.4)
    assert figures["tap_wiring_spread_ff"] == pytest.approx(0.4)
    assert figures["tn_max_ff"] == pytest.approx(1.1)


def test_missing_tap_fails(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text(netlist(skip="tn7"))
    with pytest.raises(tapcap.TapError, match="tn7"):
        tapcap.main(path)


def test_garbled_capacitor_fails(tmp_path):
    path = tmp_path / "line.spice"
    path.write_text(netlist(["Cbad tp1 vss"]))
    with pytest.raises(tapcap.TapError, match="unreadable"):
        tapcap.main(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(tapcap.TapError, match="no such file"):
        tapcap.main(tmp_path / "absent.spice")
