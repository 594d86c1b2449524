# ----------------------------------------------------------------------------
# encoder_power.py    routed encoder as a transistor netlist, and its power
# ----------------------------------------------------------------------------
"""The stock flow leaves the routed encoder as a CDL netlist of the kit's
cells (6_final.cdl) and its wiring as SPEF (6_final.spef). This module types
them out as one SPICE subcircuit, with each net's extracted capacitance
lumped to ground, and runs benches/encoder_power.sp on it at the sign-off
corner. The netlist it writes is generated and lives in the run folder."""

import os
import re
import subprocess
from pathlib import Path

ROUTED = Path("build/flow/orfs/results/ihp-sg13g2/tdc_encoder/base")
CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
DECK = Path("benches/encoder_power.sp")
SUBCKT = "tdc_encoder_routed"
PORTS = (["clk", "rst_n"] + [f"therm[{k}]" for k in range(16)]
         + [f"code[{k}]" for k in range(4)] + ["VDD", "VSS"])
SUPPLIES = {"VDD", "VSS"}
# wiring below this is left out, about a hundredth of the smallest pin
SMALLEST_F = 1e-18
# each code bit must reach these within the pattern, at every supply of
# the corners (1.08 to 1.32 V)
SWING_HIGH_V = 0.9
SWING_LOW_V = 0.15
C_UNITS = {"PF": 1e-12, "FF": 1e-15}
ERRORS = re.compile(r"(?im)^\s*(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*\bmeas\w*\b.*\bfailed\b.*)$")


class EncoderPowerError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with SPICE continuations joined and comments dropped."""
    lines = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise EncoderPowerError("a continuation line comes first")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_ports(text):
    """Port list of every subcircuit, by name."""
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise EncoderPowerError(f"a .subckt line has no name: {line}")
            ports[words[1]] = words[2:]
    return ports


def read_cdl(text):
    """Name, ports and instances (name, nets, cell) of the one subcircuit of
    a flow's CDL."""
    name, ports, instances, open_ = None, None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise EncoderPowerError("the CDL holds more than one subcircuit")
            name, ports, open_ = words[1], words[2:], True
        elif keyword == ".ends":
            open_ = False
        elif keyword.startswith("x"):
            if not open_:
                raise EncoderPowerError(f"an instance outside the subcircuit: {line}")
            if len(words) < 3:
                raise EncoderPowerError(f"an instance with no nets: {line}")
            instances.append((words[0], words[1:-1], words[-1]))
        else:
            raise EncoderPowerError(f"a CDL line that is not read: {line}")
    if name is None or open_:
        raise EncoderPowerError("the CDL holds no whole subcircuit")
    if not instances:
        raise EncoderPowerError("the CDL subcircuit has no instances")
    return name, ports, instances


def read_spef(text):
    """Total capacitance of every net of a SPEF file, in farads, by name."""
    unit = re.search(r"(?m)^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)\s*$", text)
    if not unit or unit[2].upper() not in C_UNITS:
        raise EncoderPowerError("the SPEF gives no capacitance unit in PF or FF")
    scale = float(unit[1]) * C_UNITS[unit[2].upper()]
    names = {}
    mapped = re.search(r"(?ms)^\*NAME_MAP\s*$(.*?)^\s*$", text)
    if mapped:
        for line in mapped[1].strip().split("\n"):
            words = line.split()
            if len(words) != 2 or not words[0].startswith("*"):
                raise EncoderPowerError(f"a name map line that is not read: {line}")
            names[words[0]] = words[1]
    totals = {}
    for key, value in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", text):
        try:
            farads = float(value) * scale
        except ValueError:
            raise EncoderPowerError(f"the SPEF total of {key} is not a number: {value}") from None
        if key.startswith("*") and key not in names:
            raise EncoderPowerError(f"the SPEF net {key} is not in its name map")
        totals[names.get(key, key)] = farads
    if not totals:
        raise EncoderPowerError("the SPEF holds no net")
    if text.count("*D_NET") != len(totals):
        raise EncoderPowerError("the SPEF holds a *D_NET line that is not read")
    return totals


def node(net):
    """A net name that ngspice reads as one plain node."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("\\", ""))


def routed_netlist(cdl_text, spef_text, cell_ports, cdl_cell_ports):
    """The routed encoder as a SPICE subcircuit with ports in PORTS order,
    each net's wiring as one kit capacitor to VSS. Returns the text, the
    cell count and the wiring in farads."""
    _, ports, instances = read_cdl(cdl_text)
    if sorted(ports) != sorted(PORTS):
        raise EncoderPowerError(f"the CDL ports are not the encoder's: {' '.join(ports)}")
    wiring = read_spef(spef_text)

    # one node a net, and never two nets on one node
    nets = set(ports) | {net for _, connected, _ in instances for net in connected}
    nodes = {}
    for net in sorted(nets):
        taken = nodes.setdefault(node(net), net)
        if taken != net:
            raise EncoderPowerError(f"nets {taken} and {net} share the node {node(net)}")
    byname = {net: node(net) for net in nets}

    lines = [f"* {SUBCKT}: generated by tdcmeas/encoder_power.py from the flow's CDL and SPEF",
             f".subckt {SUBCKT} " + " ".join(byname[port] for port in PORTS)]
    for instance, connected, cell in instances:
        if cell not in cell_ports:
            raise EncoderPowerError(f"{instance}: the kit's SPICE has no cell {cell}")
        order, master = cell_ports[cell], cdl_cell_ports.get(cell)
        if master is None or [pin.upper() for pin in master] != [pin.upper() for pin in order]:
            raise EncoderPowerError(f"{instance}: the pins of {cell} differ between the kit's CDL and SPICE")
        if len(connected) != len(order):
            raise EncoderPowerError(f"{instance}: {len(connected)} nets for the {len(order)} pins of {cell}")
        lines.append(f"{instance} " + " ".join(byname[net] for net in connected) + f" {cell}")

    total, unknown = 0.0, sorted(set(wiring) - nets)
    if unknown:
        raise EncoderPowerError(f"the SPEF has nets that the CDL lacks: {' '.join(unknown[:4])}")
    for index, net in enumerate(sorted(wiring)):
        if net in SUPPLIES or wiring[net] < SMALLEST_F:
            continue
        lines.append(f"XW{index} {byname[net]} {byname['VSS']} cparasitic c={wiring[net]:.4e}")
        total += wiring[net]
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n", len(instances), total


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise EncoderPowerError("PDK_ROOT is not set")
    spice = Path(root) / CELLS / "spice" / "sg13g2_stdcell.spice"
    cdl = Path(root) / CELLS / "cdl" / "sg13g2_stdcell.cdl"
    for path in (spice, cdl):
        if not path.is_file():
            raise EncoderPowerError(f"the kit has no {path}")
    return spice, cdl


def prepare(folder, header, overrides, routed=ROUTED, deck=DECK):
    """Writes the routed netlist and the deck into folder. Returns the cell
    count and the wiring in farads."""
    cdl, spef = Path(routed) / "6_final.cdl", Path(routed) / "6_final.spef"
    for path in (cdl, spef):
        if not path.is_file():
            raise EncoderPowerError(f"{path} is not built (make encoder)")
    spice, master = kit_cells()
    text, cells, wiring = routed_netlist(cdl.read_text(), spef.read_text(),
                                         subckt_ports(spice.read_text()), subckt_ports(master.read_text()))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "encoder_routed.spice").write_text(text)
    title, body = Path(deck).read_text().split("\n", 1)
    lines = [title, f".include {header}", f".include {spice}", ".include encoder_routed.spice", body]
    lines += [f".param {name}={value}" for name, value in overrides.items()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n.end\n")
    return cells, wiring


def start(folder):
    log = open(Path(folder) / "run.log", "w")
    return log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def result(folder, log, process):
    """Waits for the run and returns its power in watts."""
    process.wait()
    log.close()
    text = (Path(folder) / "run.log").read_text(errors="replace")
    problems = ERRORS.findall(text)
    if process.returncode or problems:
        raise EncoderPowerError(f"encoder run: exit {process.returncode}, {problems[:2]}")
    found = re.findall(r"(?m)^\s*encoder_power_mw\s*=\s*([-+0-9.eE]+)", text)
    if len(found) != 1:
        raise EncoderPowerError("the encoder run printed no single encoder_power_mw")
    power = float(found[0]) * 1e-3
    for k in range(4):
        swing = {}
        for end in ("high", "low"):
            value = re.findall(rf"(?m)^\s*code{k}_{end}\s*=\s*([-+0-9.eE]+)", text)
            if len(value) != 1:
                raise EncoderPowerError(f"the encoder run printed no single code{k}_{end}")
            swing[end] = float(value[0])
        if not (swing["high"] > SWING_HIGH_V and swing["low"] < SWING_LOW_V):
            raise EncoderPowerError(f"code[{k}] does not swing in the pattern ({swing['low']:.3f} to {swing['high']:.3f} V)")
    if not power > 0:
        raise EncoderPowerError(f"the encoder run gave {power:.4g} W")
    return power
