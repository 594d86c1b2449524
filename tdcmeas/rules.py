# ----------------------------------------------------------------------------
# rules.py    substrate-tie reach and wide-metal spacing of a GDS
# ----------------------------------------------------------------------------
"""Measures the SG13G2 rules LU.b, M1.e, M2.e to M5.e, M1.f to M5.f and
TM2.bR on one cell of a GDS, flattened. The values follow the kit's layout
rules (sections 5.16, 5.17, 5.25 and 7.2) as its KLayout deck states them.

Usage, from the project root:
    python3 -m tdcmeas.rules GDS [CELL] [--netlist NETLIST]
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Kit layers and rules
# ----------------------------------------------------------------------------
# Layer numbers as in the kit's sg13g2.lyp and its deck's layers_def.drc.
# SG13G2 draws no N+ implant layer: N+ active is the Activ outside pSD and
# outside nSD.block, and P+ active is the Activ inside pSD.

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
PREFIX = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal2": "TM2"}

LUB_REACH_UM  = 20.0
CIRCLE_POINTS = 128


@dataclass(frozen=True)
class WideRule:
    rule: str           # kit rule, after the layer's PREFIX
    figure: str
    layers: tuple
    width: float        # a line wider than this, um
    run: float          # over a parallel run longer than this, um
    space: float        # needs at least this space, um


WIDE_RULES = (
    WideRule(".e",  "metal1_wide_space_violations",    METALS[:1],     0.30,  1.0, 0.22),
    WideRule(".e",  "metal2to5_wide_space_violations", METALS[1:],     0.39,  1.0, 0.24),
    WideRule(".f",  "metal_10um_space_violations",     METALS,        10.00, 10.0, 0.60),
    WideRule(".bR", "topmetal2_wide_space_violations", ("TopMetal2",), 5.00, 50.0, 5.00),
)

# TM2.bR is a recommended rule in the kit, whose deck skips it inside IND.
# It is measured here everywhere, as the block holds no inductor.

LUB_FIGURE = "lub_violations"


class RuleError(RuntimeError):
    pass


@dataclass
class Violation:
    rule: str
    layer: str
    box: db.DBox        # marker, um

    def text(self):
        center = self.box.center()
        return (f"{self.rule} on {self.layer} at ({center.x:.3f}, {center.y:.3f}) um, "
                f"marker {self.box.width():.3f} x {self.box.height():.3f} um")


@dataclass
class Report:
    cell: str
    shapes: dict        # count by name
    violations: dict    # list by figure


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def load(path, cell_name=None):
    """The layout of a GDS and the cell to measure, by default its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: the layout holds no cell")
    if len(tops) > 1:
        names = ", ".join(c.name for c in tops[:4])
        raise RuleError(f"{path}: {len(tops)} top cells ({names}, ...), name one")
    return layout, tops[0]


def flat_regions(layout, cell):
    """Every layer of LAYERS as a flat region of the cell, in database units."""
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def markers(region, dbu):
    return [polygon.bbox().to_dtype(dbu) for polygon in region.merged().each()]


# ----------------------------------------------------------------------------
# LU.b, substrate-tie reach
# ----------------------------------------------------------------------------

def nplus_active(regions):
    """N+ active in the substrate, outside NWell and PWell.block."""
    substrate = regions["Activ"] - regions["NWell"] - regions["PWell.block"]
    return substrate - regions["pSD"] - regions["nSD.block"]


def substrate_ties(regions):
    """P+ active in the substrate with a contact on it."""
    substrate = regions["Activ"] - regions["NWell"] - regions["PWell.block"]
    return (substrate & regions["pSD"]).overlapping(regions["Cont"])


def latchup(regions, dbu):
    # The reach is a 128-gon inscribed in the 20 um circle, so it falls short
    # of the circle by at most 6 nm between corners and errs on the safe side.
    radius = round(LUB_REACH_UM / dbu)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = substrate_ties(regions).merged().minkowski_sum(circle)
    beyond = nplus_active(regions) - reach
    return [Violation("LU.b", "Activ", box) for box in markers(beyond, dbu)]


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------

def wide_space(metal, rule, dbu):
    """Markers of the gaps beside the wide parts of one metal that break a WideRule."""
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide parts' edges lie on the metal's own
    # edges and would hide every gap. A gap measured across a third line
    # overlaps that line's own markers and merges with them.
    pairs = metal.separation_check(
        wide, round(rule.space / dbu), False, db.Region.Projection, None,
        round(rule.run / dbu) + 1, None, False)
    return markers(pairs.polygons(), dbu)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def shape_name(layer):
    return layer.lower().replace(".", "_") + "_shapes"


def measure(path, cell_name=None):
    layout, cell = load(path, cell_name)
    regions = flat_regions(layout, cell)
    if regions["Activ"].is_empty():
        raise RuleError(f"{path}: cell {cell.name} has no Activ ({LAYERS['Activ'][0]}/{LAYERS['Activ'][1]})")

    shapes = {shape_name(name): region.count() for name, region in regions.items()}
    shapes["nplus_areas"] = nplus_active(regions).merged().count()
    shapes["substrate_ties"] = substrate_ties(regions).merged().count()

    violations = {LUB_FIGURE: latchup(regions, layout.dbu)}
    for rule in WIDE_RULES:
        violations[rule.figure] = [Violation(PREFIX[layer] + rule.rule, layer, box)
                                   for layer in rule.layers
                                   for box in wide_space(regions[layer], rule, layout.dbu)]
    return Report(cell.name, shapes, violations)


def print_report(report):
    print(f"* cell {report.cell}")
    for name, count in report.shapes.items():
        print(f"{name} = {count}")
    for figure, found in report.violations.items():
        print(f"{figure} = {len(found)}")
    for found in report.violations.values():
        for violation in sorted(found, key=lambda v: (v.layer, v.box.left, v.box.bottom)):
            print(violation.text())


# ----------------------------------------------------------------------------
# Layout against its extraction
# ----------------------------------------------------------------------------

def subckt_ports(path, name):
    """Port names of subcircuit name in a SPICE netlist, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", text)
    if not match:
        raise RuleError(f"{path}: no subcircuit {name}")
    return [word for word in match[1].split() if "=" not in word]


def check_labels(path, cell_name, netlist):
    """Every port of the extracted cell carries a label in the measured GDS, so
    the layout measured here is the one that the benches simulate."""
    layout, cell = load(path, cell_name)
    labels = set()
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index):
            if shape.shape().is_text():
                labels.add(shape.shape().text_string.lower())
    missing = [port for port in subckt_ports(netlist, cell.name) if port.lower() not in labels]
    if missing:
        raise RuleError(f"{path}: no label for port {', '.join(missing)} of {cell.name} in {netlist}")


def main(argv):
    arguments = list(argv)
    netlist = None
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        netlist = arguments[at + 1] if at + 1 < len(arguments) else None
        del arguments[at:at + 2]
    if not 1 <= len(arguments) <= 2 or ("--netlist" in argv and not netlist):
        print("usage: python3 -m tdcmeas.rules GDS [CELL] [--netlist NETLIST]", file=sys.stderr)
        return 2
    try:
        report = measure(*arguments)
        if netlist:
            check_labels(arguments[0], report.cell, netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print_report(report)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
