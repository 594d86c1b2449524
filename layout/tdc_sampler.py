# ----------------------------------------------------------------------------
# tdc_sampler.py    drawn StrongARM sampler, SG13_dev PCells
# ----------------------------------------------------------------------------
# Run from the project root with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:
#   klayout -zz -r layout/tdc_sampler.py
# or import it and call draw(layout). Units are um, origin at the lower left.
# The StrongARM is mirrored about x = XC, so that its inputs land where the
# line's tp and tn leave (1.89 and 4.42 um in each 5 um slot).

import os

import pya

GDS = "build/gds/tdc_sampler.gds"

# ----------------------------------------------------------------------------
# Sizes, as in tdc_sampler.spice: kind, w, l, fingers
# ----------------------------------------------------------------------------

SIZES = {
    "tail":      ("nmos", "3u",   "0.13u", 2),
    "pair":      ("nmos", "1.6u", "0.25u", 1),
    "regen":     ("nmos", "1u",   "0.26u", 1),
    "cross":     ("pmos", "0.6u", "0.26u", 1),
    "precharge": ("pmos", "0.2u", "0.13u", 1),
    "equalizer": ("pmos", "0.2u", "0.13u", 1),
    "nand_n":    ("nmos", "0.8u", "0.13u", 2),
    "nand_p":    ("pmos", "0.8u", "0.13u", 2),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

WIDTH  = 5.0
GRID   = 0.005
XC     = 3.155     # mirror axis of the StrongARM
X_INP  = 1.89      # inp on Metal2, as the line's tp
X_INN  = 2 * XC - X_INP
X_OUT  = 1.64      # outer Activ edge of the p column
X_EQUAL = XC - 0.42  # equalizer drain on Metal2, p side
X_PAD  = 2.20      # reset_n gate contact of the p side
X_SET  = 0.83      # set_n down to the latch on Metal2
X_RESET = 1.30     # reset_n down to the latch on Metal2
X_NAND = (0.31, 1.84)  # NAND-q and NAND-qb, left Activ edges
VSS_RAIL = (0.14, 0.94)
RAIL   = 0.8

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
}
PINS = {"Metal1": 8, "Metal2": 10}


class Device:
    """A placed PCell: its Activ box, S/D strip centres and gate boxes."""

    def __init__(self, activ, strips, gates):
        self.x0, self.y0, self.x1, self.y1 = activ
        self.strips = strips
        self.gates = gates


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.variants = {}

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.cell.shapes(self.layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, name, x, y):
        half = 0.08 if name == "Cont" else 0.095
        self.box(name, x - half, y - half, x + half, y + half)

    def via(self, x, y, wide=True):
        """Via1 with its Metal1 and Metal2 landings."""
        self.cut("Via1", x, y)
        half = 0.15 if wide else 0.105
        self.box("Metal1", x - half, y - 0.15, x + half, y + 0.15)
        self.box("Metal2", x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def poly_contact(self, x, y):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cut("Cont", x, y)
        self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(PINS[metal], 2)).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.cell.shapes(self.layout.layer(PINS[metal], 25)).insert(pya.DText(text, x, y))

    def pcell(self, role):
        kind, w, l, ng = SIZES[role]
        if role not in self.variants:
            self.variants[role] = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        return self.variants[role]

    def extent(self, role, rotate=False):
        activ = self.pcell(role).dbbox_per_layer(self.layer["Activ"])
        return (activ.height(), activ.width()) if rotate else (activ.width(), activ.height())

    def device(self, role, x, y, rotate=False):
        """Place a kit PCell with its Activ's lower left corner at (x, y);
        rotated devices turn their gates horizontal."""
        pcell = self.pcell(role)
        activ = pcell.dbbox_per_layer(self.layer["Activ"])
        rotation = pya.DTrans(1, False, 0, 0) if rotate else pya.DTrans()
        placed = rotation * activ
        trans = pya.DTrans(pya.DVector(x - placed.left, y - placed.bottom)) * rotation
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

        box = trans * activ
        metal = sorted({(trans * shape.dbbox()).center().x if not rotate else (trans * shape.dbbox()).center().y
                        for shape in pcell.shapes(self.layer["Metal1"]).each()})
        gates = {str(trans * shape.dbbox()): trans * shape.dbbox()
                 for shape in pcell.shapes(self.layer["GatPoly"]).each()}
        gates = sorted(gates.values(), key=lambda gate: gate.center().y if rotate else gate.center().x)
        return Device((box.left, box.bottom, box.right, box.top), metal, gates)


def mirror(x):
    return 2 * XC - x


# ----------------------------------------------------------------------------
# StrongARM
# ----------------------------------------------------------------------------

def strongarm(canvas, band):
    box, via = canvas.box, canvas.via

    # input pair, its sources to the tail bar
    tail = band["tail"]
    y_pair = band["top"]
    y_tail_bar = y_pair - 0.48
    width, _ = canvas.extent("pair")
    pair_p = canvas.device("pair", X_OUT, y_pair)
    pair_n = canvas.device("pair", mirror(X_OUT + width), y_pair)
    outer_p, outer_n = pair_p.strips[0], pair_n.strips[-1]
    for x in (outer_p, outer_n):
        box("Metal1", x - 0.08, y_tail_bar, x + 0.08, y_pair + 0.02)
    box("Metal1", tail.strips[1] - 0.08, tail.y1 - 0.02, tail.strips[1] + 0.08, y_tail_bar + 0.2)
    box("Metal1", outer_p - 0.08, y_tail_bar, outer_n + 0.08, y_tail_bar + 0.2)

    # clk rises from the tail's gate on the right, then up the middle
    x_tail = tail.strips[1]
    box("Metal2", XC - 0.1, y_tail_bar - 0.05, x_tail + 0.1, y_tail_bar + 0.25)

    # input gates, contacted above the pair under the input lines
    top = pair_p.y1
    y_input = top + 0.335
    for device, x in ((pair_p, X_INP), (pair_n, X_INN)):
        gate = device.gates[0]
        box("GatPoly", gate.left, top, gate.right, top + 0.475)
        canvas.poly_contact(x, y_input)
        via(x, y_input)

    # regenerating pair
    y_regen = top + 0.845
    width, _ = canvas.extent("regen")
    regen_p = canvas.device("regen", X_OUT, y_regen)
    regen_n = canvas.device("regen", mirror(X_OUT + width), y_regen)

    # drain_p and drain_n between pair and regen, with a landing for the
    # equalizer's Metal2
    y_drain = round((top + y_regen) / 2 / GRID) * GRID
    for pair, regen, landing in ((pair_p, regen_p, X_EQUAL), (pair_n, regen_n, mirror(X_EQUAL))):
        inner = pair.strips[-1] if pair is pair_p else pair.strips[0]
        inner_regen = regen.strips[-1] if regen is regen_p else regen.strips[0]
        box("Metal1", min(inner, inner_regen) - 0.08, top - 0.02, max(inner, inner_regen) + 0.08, y_regen + 0.02)
        box("Metal1", min(inner, landing) - 0.08, y_drain - 0.15, max(inner, landing) + 0.08, y_drain + 0.15)
        via(landing, y_drain, wide=False)

    # cross-coupling between regen and cross pair, on their common gates
    y_set = regen_p.y1 + 0.335
    y_reset = y_set + 0.47
    y_cross = y_reset + 0.335
    for device in (regen_p, regen_n):
        gate = device.gates[0]
        box("GatPoly", gate.left, device.y1, gate.right, y_cross)
    canvas.poly_contact(X_PAD, y_reset)
    canvas.poly_contact(mirror(X_PAD), y_set)
    set_x, reset_x = regen_p.strips[0], regen_n.strips[-1]
    box("Metal1", set_x - 0.08, y_set - 0.1, mirror(X_PAD), y_set + 0.1)
    box("Metal1", X_PAD, y_reset - 0.1, reset_x + 0.08, y_reset + 0.1)

    # cross-coupled PMOS
    width, _ = canvas.extent("cross")
    cross_p = canvas.device("cross", X_OUT, y_cross)
    cross_n = canvas.device("cross", mirror(X_OUT + width), y_cross)
    for x in (set_x, reset_x):
        box("Metal1", x - 0.08, regen_p.y1 - 0.02, x + 0.08, cross_p.y0 + 0.02)

    # Equalizer turned on its side in the centre, so that its drains reach
    # their Metal2 on either side of the clk line.
    width, _ = canvas.extent("equalizer", rotate=True)
    equal = canvas.device("equalizer", XC - width / 2, cross_p.y1 + 0.28, rotate=True)
    for strip, landing in ((equal.strips[0], X_EQUAL), (equal.strips[-1], mirror(X_EQUAL))):
        box("Metal1", min(XC, landing), strip - 0.08, max(XC, landing), strip + 0.08)
        via(landing, strip, wide=False)
        box("Metal2", landing - 0.1, y_drain, landing + 0.1, strip)

    # precharge, level with the top of the equalizer
    y_bar = equal.y1 + 0.07
    width, _ = canvas.extent("precharge")
    pre_p = canvas.device("precharge", X_OUT, y_bar - 0.37)
    pre_n = canvas.device("precharge", mirror(X_OUT + width), y_bar - 0.37)
    for cross, pre in ((cross_p, pre_p), (cross_n, pre_n)):
        outer = cross.strips[0] if cross is cross_p else cross.strips[-1]
        inner = cross.strips[-1] if cross is cross_p else cross.strips[0]
        inner_pre = pre.strips[-1] if pre is pre_p else pre.strips[0]
        box("Metal1", outer - 0.08, cross.y1 - 0.02, outer + 0.08, pre.y0 + 0.1)
        box("Metal1", min(inner, inner_pre) - 0.08, cross.y1 - 0.1, max(inner, inner_pre) + 0.08, cross.y1 + 0.1)
        box("Metal1", inner_pre - 0.08, cross.y1, inner_pre + 0.08, pre.y0 + 0.1)

    # clk bar over precharge and equalizer gates, fed from the clk line
    y_clk = y_bar + 0.2
    gate = equal.gates[0]
    x_riser = equal.x1 + 0.07
    box("GatPoly", gate.right, gate.bottom, x_riser + 0.13, gate.top)
    box("GatPoly", x_riser, gate.bottom, x_riser + 0.13, y_bar + 0.2)
    box("GatPoly", pre_p.gates[0].left, y_bar, pre_n.gates[0].right, y_bar + 0.2)
    box("GatPoly", XC - 0.15, y_bar, XC + 0.15, y_clk + 0.15)
    canvas.poly_contact(XC, y_clk)
    via(XC, y_clk)
    box("Metal2", XC - 0.1, y_tail_bar - 0.05, XC + 0.1, y_clk + 0.145)

    # input lines to the top edge
    height = y_clk + 1.13
    for x in (X_INP, X_INN):
        box("Metal2", x - 0.1, y_input - 0.145, x + 0.1, height)

    # vdd from the precharge sources
    for pre in (pre_p, pre_n):
        inner = pre.strips[-1] if pre is pre_p else pre.strips[0]
        box("Metal1", inner - 0.08, pre.y0 + 0.1, inner + 0.08, height - RAIL + 0.1)

    box("pSD", pre_p.x0 - 0.18, cross_p.y0 - 0.3, pre_n.x1 + 0.18, pre_p.y1 + 0.3)

    # set_n and reset_n down the left strip to the latch
    y_stub = regen_p.y0 + 0.5
    box("Metal1", X_SET - 0.105, y_stub - 0.1, set_x + 0.08, y_stub + 0.1)
    via(X_SET, y_stub, wide=False)
    box("Metal2", X_SET - 0.1, band["y_gate"], X_SET + 0.1, y_stub)
    gate = regen_p.gates[0]
    box("GatPoly", X_RESET - 0.15, y_reset - 0.1, gate.left + 0.01, y_reset + 0.1)
    canvas.poly_contact(X_RESET, y_reset)
    via(X_RESET, y_reset)
    box("Metal2", X_RESET - 0.1, band["y_gate"], X_RESET + 0.1, y_reset)

    # vdd down the left edge to the latch
    box("Metal1", 0.3, band["y_vdd"], 0.46, height - RAIL + 0.1)

    return height, cross_p.y0 - 0.31


# ----------------------------------------------------------------------------
# Latch and tail
# ----------------------------------------------------------------------------

def latch(canvas):
    """NAND set-reset latch and the StrongARM tail, in a band above vss.
    Each NAND is a standard-cell pair: series NMOS (vss, A, stack, B, out)
    under parallel PMOS (vdd, A, out, B, vdd) on common gates."""
    box, via = canvas.box, canvas.via
    y_q, y_qb = 1.27, 1.78
    y_nmos, y_tail = 2.35, 1.65
    _, tail_height = canvas.extent("tail")
    well = max(y_nmos + 0.4, y_tail + tail_height) + 0.31
    y_pmos = well + 0.31
    y_gate = y_nmos + 0.76
    y_vdd = y_pmos + 0.98
    nands = []
    for x in X_NAND:
        nmos = canvas.device("nand_n", x, y_nmos)
        pmos = canvas.device("nand_p", x, y_pmos)
        nands.append((nmos, pmos))

        # common gates, A contacted between the rows, B below the NMOS
        for low, high in zip(nmos.gates, pmos.gates):
            box("GatPoly", low.left, low.top, low.right, high.bottom)
        gate_a, gate_b = nmos.gates
        canvas.poly_contact(x + 0.25, y_gate)
        box("GatPoly", x + 0.51, y_qb - 0.15, gate_b.right, y_qb + 0.15)
        box("GatPoly", gate_b.left, y_qb, gate_b.right, gate_b.bottom)
        canvas.poly_contact(x + 0.66, y_qb)

        # vss down, out up to the PMOS middle, vdd up
        vss, stack, out = nmos.strips
        box("Metal1", stack - 0.14, nmos.y0, stack + 0.14, nmos.y1)
        box("Metal1", vss - 0.08, VSS_RAIL[1] - 0.1, vss + 0.08, y_nmos + 0.02)
        middle = pmos.strips[1]
        box("Metal1", out - 0.08, nmos.y1 - 0.02, out + 0.08, y_gate + 0.1)
        box("Metal1", middle - 0.08, y_gate - 0.1, out + 0.08, y_gate + 0.1)
        box("Metal1", middle - 0.08, y_gate - 0.1, middle + 0.08, pmos.y0 + 0.02)
        for strip in (pmos.strips[0], pmos.strips[-1]):
            box("Metal1", strip - 0.08, pmos.y1 - 0.02, strip + 0.08, y_vdd)

    # cross-coupling below the NMOS on Metal2: q to NAND-qb's B, qb to NAND-q's B
    (nmos_q, _), (nmos_b, _) = nands
    for nmos, y, target in ((nmos_q, y_q, X_NAND[1]), (nmos_b, y_qb, X_NAND[0])):
        out = nmos.strips[-1]
        box("Metal1", out - 0.08, y - 0.1, out + 0.08, nmos.y0 + 0.02)
        via(out, y)
        box("Metal2", min(out, target + 0.66) - 0.1, y - 0.15, max(out, target + 0.66) + 0.1, y + 0.15)
        via(target + 0.66, y)
        box("Metal1", target + 0.58, y, target + 0.74, y_qb)
        box("Metal2", out - 0.1, 0, out + 0.1, y)
    canvas.label("Metal2", "q", nmos_q.strips[-1], 0.2)
    canvas.label("Metal2", "qb", nmos_b.strips[-1], 0.2)

    # set_n and reset_n arrive on Metal2 from the left strip
    for x, line in ((X_NAND[0], X_SET), (X_NAND[1], X_RESET)):
        via(x + 0.25, y_gate)
        box("Metal2", min(x + 0.25, line) - 0.1, y_gate - 0.15, max(x + 0.25, line) + 0.1, y_gate + 0.15)

    # vdd line with an ntap, and the band's well
    box("Metal1", 0.3, y_vdd - 0.15, 3.6, y_vdd + 0.15)
    box("Activ", 0.3, y_vdd - 0.15, 3.6, y_vdd + 0.15)
    x = 0.5
    while x < 3.5:
        canvas.cut("Cont", x, y_vdd)
        x += 0.5
    box("NWell", 0, well, WIDTH, y_vdd + 0.15 + 0.24)

    # tail to the right of the latch, clk from the lower edge
    tail = canvas.device("tail", nands[1][0].x1 + 0.21, y_tail)
    for x in (tail.strips[0], tail.strips[-1]):
        box("Metal1", x - 0.08, VSS_RAIL[1] - 0.1, x + 0.08, tail.y0 + 0.02)
    for gate in tail.gates:
        box("GatPoly", gate.left, tail.y0 - 0.5, gate.right, gate.bottom)
    box("GatPoly", tail.gates[0].left, tail.y0 - 0.5, tail.gates[-1].right, tail.y0 - 0.2)
    x_tail = tail.strips[1]
    canvas.poly_contact(x_tail, tail.y0 - 0.35)
    via(x_tail, tail.y0 - 0.35)
    top = y_vdd + 0.15 + 0.24 + 0.31 + 0.15
    box("Metal2", x_tail - 0.1, 0, x_tail + 0.1, top - 0.38)
    canvas.label("Metal2", "clk", x_tail, 0.2)
    return {"tail": tail, "top": top, "y_gate": y_gate, "y_vdd": y_vdd}


# ----------------------------------------------------------------------------
# Rails, well and ties
# ----------------------------------------------------------------------------

def rails(canvas, height, well):
    box, cut = canvas.box, canvas.cut
    box("Metal1", 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    box("Metal1", 0, height - RAIL, WIDTH, height)
    canvas.label("Metal1", "vss", WIDTH / 2, sum(VSS_RAIL) / 2)
    canvas.label("Metal1", "vdd", WIDTH / 2, height - RAIL / 2)

    # ptap under vss
    box("Activ", 0.3, VSS_RAIL[0] + 0.1, WIDTH - 0.3, VSS_RAIL[1] - 0.1)
    box("pSD", 0, VSS_RAIL[0] + 0.07, WIDTH, VSS_RAIL[1] - 0.07)
    x = 0.5
    while x < WIDTH - 0.4:
        cut("Cont", x, sum(VSS_RAIL) / 2)
        x += 0.5

    # ntap under vdd, well to the top edge
    box("NWell", 0, well, WIDTH, height)
    box("Activ", 0.3, height - 0.66, WIDTH - 0.3, height - 0.24)
    x = 0.5
    while x < WIDTH - 0.4:
        cut("Cont", x, height - 0.45)
        x += 0.5


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("tdc_sampler")
    canvas = Canvas(layout, cell)
    band = latch(canvas)
    height, well = strongarm(canvas, band)
    rails(canvas, height, well)
    canvas.label("Metal2", "inp", X_INP, height - 0.2)
    canvas.label("Metal2", "inn", X_INN, height - 0.2)
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
