# ----------------------------------------------------------------------------
# test_encoder_power.py    routed encoder netlist from the flow's CDL and SPEF
# ----------------------------------------------------------------------------
# Small hand-written CDL and SPEF texts in the stock flow's form; the kit's
# cell pin orders are given as the cells' .subckt lines.

import pytest

from tdcmeas import encoder_power as ep

PINS = " ".join(ep.PORTS)
CDL = f"""* routed encoder
.SUBCKT tdc_encoder {PINS}
X_001_ net1 clk
+ VDD VSS sg13g2_buf_1
Xinput1 code[0] therm[3] VDD VSS sg13g2_inv_1
X_002_ net1 rst_n VDD VSS sg13g2_inv_1
.ENDS tdc_encoder
"""
SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 FF
*R_UNIT 1 OHM

*NAME_MAP
*1 clk
*2 net1
*3 code[0]

*D_NET *1 2.5
*CONN
*END

*D_NET *2 0.75
*END

*D_NET *3 1.25
*END

*D_NET therm[3] 0.0005
*END
"""
SPICE_CELLS = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}
CDL_CELLS = {"sg13g2_buf_1": ["X", "A", "VDD", "VSS"], "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def test_continuation_lines_are_joined_and_comments_dropped():
    assert ep.logical_lines("* note\nX1 a\n+ b c\n\nX2 d e") == ["X1 a b c", "X2 d e"]


def test_continuation_first_fails():
    with pytest.raises(ep.EncoderPowerError):
        ep.logical_lines("+ a b")


def test_cdl_is_read_with_its_instances():
    name, ports, instances = ep.read_cdl(CDL)
    assert name == "tdc_encoder"
    assert ports == ep.PORTS
    assert instances[0] == ("X_001_", ["net1", "clk", "VDD", "VSS"], "sg13g2_buf_1")
    assert len(instances) == 3


def test_spef_totals_follow_the_name_map_and_unit():
    totals = ep.read_spef(SPEF)
    assert totals["clk"] == pytest.approx(2.5e-15)
    assert totals["net1"] == pytest.approx(0.75e-15)
    assert totals["code[0]"] == pytest.approx(1.25e-15)
    assert totals["therm[3]"] == pytest.approx(0.5e-18)


def test_spef_in_picofarads_is_scaled():
    totals = ep.read_spef(SPEF.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    assert totals["clk"] == pytest.approx(2.5e-12)


def test_routed_netlist_keeps_pin_order_and_lumps_the_wiring():
    text, cells, wiring = ep.routed_netlist(CDL, SPEF, SPICE_CELLS, CDL_CELLS)
    lines = text.strip().split("\n")
    assert lines[1].split()[1] == ep.SUBCKT
    assert lines[1].split()[2:5] == ["clk", "rst_n", "therm_0_"]
    assert lines[1].split()[-2:] == ["VDD", "VSS"]
    assert "X_001_ net1 clk VDD VSS sg13g2_buf_1" in lines
    assert "Xinput1 code_0_ therm_3_ VDD VSS sg13g2_inv_1" in lines
    caps = [line for line in lines if line.startswith("XW")]
    # the 0.5 aF net lies under the smallest kept capacitance
    assert len(caps) == 3
    assert all(line.split()[2] == "VSS" and line.split()[3] == "cparasitic" for line in caps)
    assert cells == 3
    assert wiring == pytest.approx(4.5e-15)


def test_unequal_wiring_gives_unequal_totals():
    _, _, wiring = ep.routed_netlist(CDL, SPEF.replace("*D_NET *1 2.5", "*D_NET *1 5.5"), SPICE_CELLS, CDL_CELLS)
    assert wiring == pytest.approx(7.5e-15)


@pytest.mark.parametrize("spef, why", [
    (SPEF.replace("*C_UNIT 1 FF", "*C_UNIT 1 NF"), "unit"),
    (SPEF.replace("*C_UNIT 1 FF\n", ""), "no unit"),
    (SPEF.replace("*D_NET *2 0.75", "*D_NET *2 O.75"), "garbled total"),
    (SPEF.replace("*D_NET *2 0.75", "*D_NET *9 0.75"), "unmapped name"),
    (SPEF.replace("*D_NET *2 0.75", "*D_NET *2 0.75 extra"), "unread line"),
    (SPEF.replace("*D_NET therm[3] 0.0005", "*D_NET stray 0.5"), "net the CDL lacks"),
    ("*C_UNIT 1 FF\n", "no net"),
])
def test_bad_spef_fails(spef, why):
    with pytest.raises(ep.EncoderPowerError):
        ep.routed_netlist(CDL, spef, SPICE_CELLS, CDL_CELLS)


@pytest.mark.parametrize("cdl, why", [
    (CDL.replace("rst_n VDD", "rst_x VDD", 1).replace(f".SUBCKT tdc_encoder {PINS}", ".SUBCKT tdc_encoder clk"), "ports"),
    (CDL.replace(".ENDS tdc_encoder\n", ""), "not closed"),
    (CDL + ".SUBCKT other a\n.ENDS other\n", "two subcircuits"),
    (CDL.replace("X_002_ net1 rst_n VDD VSS sg13g2_inv_1", "R1 net1 rst_n 10"), "unread line"),
    (CDL.replace("sg13g2_inv_1\n.ENDS", "sg13g2_nokit_1\n.ENDS"), "unknown cell"),
    (CDL.replace("X_002_ net1 rst_n VDD VSS", "X_002_ net1 rst_n VDD"), "pin count"),
    (CDL.replace("X_002_ net1 rst_n", "X_002_ net1 rst.n"), "node collision"),
    (f".SUBCKT tdc_encoder {PINS}\n.ENDS tdc_encoder\n", "no instances"),
    ("", "empty"),
])
def test_bad_cdl_fails(cdl, why):
    with pytest.raises(ep.EncoderPowerError):
        ep.routed_netlist(cdl, SPEF, SPICE_CELLS, CDL_CELLS)


def test_pin_order_that_differs_between_kit_views_fails():
    swapped = dict(CDL_CELLS, sg13g2_inv_1=["A", "Y", "VDD", "VSS"])
    with pytest.raises(ep.EncoderPowerError):
        ep.routed_netlist(CDL, SPEF, SPICE_CELLS, swapped)


def test_subckt_ports_reads_every_cell():
    ports = ep.subckt_ports(".subckt sg13g2_inv_1 Y A\n+ VDD VSS\nM1 Y A VSS VSS n\n.ends\n")
    assert ports == {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"]}


def test_missing_routed_netlist_fails(tmp_path):
    with pytest.raises(ep.EncoderPowerError):
        ep.prepare(tmp_path / "run", "header.spice", {}, routed=tmp_path / "none")


SWING = "".join(f"code{k}_high = 1.2\ncode{k}_low = 0.0\n" for k in range(4))


def run_log(tmp_path, text, code=0):
    (tmp_path / "run.log").write_text(text)

    class Done:
        returncode = code

        def wait(self):
            return code

    class Log:
        def close(self):
            pass

    return ep.result(tmp_path, Log(), Done())


def test_result_reads_the_power(tmp_path):
    assert run_log(tmp_path, "encoder_power_mw    =  4.250000e-01\n" + SWING) == pytest.approx(0.425e-3)


@pytest.mark.parametrize("text, code", [
    ("encoder_power_mw = 0.4\n", 1),
    ("Error: unknown subckt\nencoder_power_mw = 0.4\n", 0),
    ("encoder_power_mw = failed\n", 0),
    ("", 0),
    ("encoder_power_mw = 0.4\nencoder_power_mw = 0.5\n", 0),
    ("encoder_power_mw = -0.1\n", 0),
    ("meas tran encoder_ivdd failed!\nencoder_power_mw = 0.4\n", 0),
])
def test_failed_run_fails(tmp_path, text, code):
    with pytest.raises(ep.EncoderPowerError):
        run_log(tmp_path, text, code)


@pytest.mark.parametrize("swing", [SWING.replace("code2_high = 1.2", "code2_high = 0.3"),
                                   SWING.replace("code0_low = 0.0", "code0_low = 1.1"),
                                   SWING.replace("code3_low = 0.0\n", "")])
def test_encoder_whose_code_does_not_swing_fails(tmp_path, swing):
    with pytest.raises(ep.EncoderPowerError):
        run_log(tmp_path, "encoder_power_mw = 0.4\n" + swing)
