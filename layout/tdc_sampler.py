# ----------------------------------------------------------------------------
# tdc_sampler.py    drawn two-stage sampler, SG13_dev PCells
# ----------------------------------------------------------------------------
# Run from the project root with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:
#   klayout -zz -r layout/tdc_sampler.py
# or import it and call draw(layout). Units are um, origin at the lower left.
# The cell is five rows high: the NAND latch on vss, the inverters, the NOR
# latch, the input stage and an empty row under the vdd rail. The input stage
# and the NOR latch are mirrored about x = XC, so that the inputs land where
# the line's tp and tn leave (1.89 and 4.42 um in each 5 um slot).
# The inner rails (RAILS) run edge to edge and join those of the next copy;
# the level above ties them to vdd and vss at the end of the row.

import os

import pya

GDS = "build/gds/tdc_sampler.gds"

# ----------------------------------------------------------------------------
# Sizes, as in tdc_sampler.spice: kind, w, l, fingers
# ----------------------------------------------------------------------------

SIZES = {
    "tail":      ("nmos", "2u",   "0.13u", 2),
    "pair":      ("nmos", "0.8u", "0.25u", 1),
    "precharge": ("pmos", "0.3u", "0.13u", 1),
    "hold":      ("nmos", "0.3u", "0.13u", 1),
    "nor_n":     ("nmos", "0.8u", "0.13u", 2),
    "nor_p":     ("pmos", "2.4u", "0.13u", 2),
    "inv_n":     ("nmos", "1.2u", "0.13u", 2),
    "inv_p":     ("pmos", "0.4u", "0.13u", 2),
    "nand_n":    ("nmos", "0.8u", "0.13u", 2),
    "nand_p":    ("pmos", "0.8u", "0.13u", 2),
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

WIDTH  = 5.0
GRID   = 0.005
XC     = 3.155     # mirror axis of the input stage and the NOR latch
X_INP  = 1.89      # inp on Metal2, as the line's tp
X_INN  = 2 * XC - X_INP
X_OUT  = 1.64      # outer Activ edge of the p column
X_NAND = (0.31, 1.84)  # NAND-q and NAND-qb, left Activ edges
X_INV  = 0.31      # inverter pair, left Activ edge
X_CLK  = 4.03      # clk pin
VSS_RAIL = (0.14, 0.94)
RAIL   = 0.8

# inputs on Metal2 to the top edge, or a riser of this length above the gate
# contact when the core brings the taps down on Metal4
INPUT_LINES = True
RISER  = 0.6
INPUTS = []

# inner rails, (net, bottom, top), filled in by draw()
RAILS = []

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

    def poly_contact(self, x, y, slim=False):
        self.box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.cut("Cont", x, y)
        if slim:
            self.box("Metal1", x - 0.08, y - 0.13, x + 0.08, y + 0.13)
        else:
            self.box("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(PINS[metal], 2)).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
        self.cell.shapes(self.layout.layer(PINS[metal], 25)).insert(pya.DText(text, x, y))

    def pcell(self, role):
        kind, w, l, ng = SIZES[role]
        if role not in self.variants:
            self.variants[role] = self.layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        return self.variants[role]

    def extent(self, role):
        activ = self.pcell(role).dbbox_per_layer(self.layer["Activ"])
        return activ.width(), activ.height()

    def device(self, role, x, y):
        """Place a kit PCell with its Activ's lower left corner at (x, y)."""
        pcell = self.pcell(role)
        activ = pcell.dbbox_per_layer(self.layer["Activ"])
        trans = pya.DTrans(pya.DVector(x - activ.left, y - activ.bottom))
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

        box = trans * activ
        metal = sorted({round((trans * shape.dbbox()).center().x, 4)
                        for shape in pcell.shapes(self.layer["Metal1"]).each()})
        gates = {str(trans * shape.dbbox()): trans * shape.dbbox()
                 for shape in pcell.shapes(self.layer["GatPoly"]).each()}
        gates = sorted(gates.values(), key=lambda gate: gate.center().x)
        return Device((box.left, box.bottom, box.right, box.top), metal, gates)

    def rail(self, net, y0, y1, tap=True):
        """Edge-to-edge Metal1 rail with a contacted tap under it."""
        self.box("Metal1", 0, y0, WIDTH, y1)
        if not tap:
            return
        middle = (y0 + y1) / 2
        self.box("Activ", 0.3, middle - 0.15, WIDTH - 0.3, middle + 0.15)
        if net == "vss":
            self.box("pSD", 0, middle - 0.23, WIDTH, middle + 0.23)
        x = 0.5
        while x < WIDTH - 0.4:
            self.cut("Cont", x, middle)
            x += 0.5


def mirror(x):
    return 2 * XC - x


# ----------------------------------------------------------------------------
# NAND latch
# ----------------------------------------------------------------------------

def latch(canvas):
    """NAND set-reset latch in a band above vss. Each NAND is a standard-cell
    pair: series NMOS (vss, A, stack, B, out) under parallel PMOS (vdd, A,
    out, B, vdd) on common gates."""
    box, via = canvas.box, canvas.via
    y_q, y_qb = 1.27, 1.78
    y_nmos, well = 2.35, 3.46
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

    # A inputs, reached on Metal2 from the inverters above
    for x in X_NAND:
        via(x + 0.25, y_gate)

    # vdd rail with an ntap
    canvas.rail("vdd", y_vdd - 0.15, y_vdd + 0.15)
    return {"well": well, "y_gate": y_gate, "top": y_vdd + 0.15}


# ----------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------

def inverters(canvas, band):
    """set_n and reset_n: a two-finger pair on a shared source, PMOS on the
    vdd rail below, NMOS under the vss rail above."""
    box, via = canvas.box, canvas.via
    y_pmos = band["top"] + 0.43
    pmos = canvas.device("inv_p", X_INV, y_pmos)
    well = pmos.y1 + 0.31
    nmos = canvas.device("inv_n", X_INV, well + 0.31)

    # gates, widened where the 0.2 um PMOS fingers sit off the NMOS ones
    for low, high in zip(pmos.gates, nmos.gates):
        box("GatPoly", min(low.left, high.left), low.top, max(low.right, high.right), high.bottom)

    # outputs: strips joined across the gap, then down on Metal2 to the A inputs
    set_n, vdd, reset_n = pmos.strips
    box("Metal1", set_n - 0.08, pmos.y1 - 0.02, set_n + 0.08, nmos.y0 + 0.02)
    box("Metal1", nmos.strips[-1] - 0.08, pmos.y1 - 0.02, reset_n + 0.08, nmos.y0 + 0.02)
    box("Metal1", vdd - 0.08, band["top"] - 0.1, vdd + 0.08, pmos.y0 + 0.02)
    y_out = (pmos.y0 + pmos.y1) / 2
    y_gate = band["y_gate"]
    for x, target in ((set_n, X_NAND[0] + 0.25), (reset_n, X_NAND[1] + 0.25)):
        via(x, y_out, wide=False)
        box("Metal2", x - 0.1, y_gate, x + 0.1, y_out)
        box("Metal2", min(x, target) - 0.1, y_gate - 0.145, max(x, target) + 0.1, y_gate + 0.145)

    # set and reset contacted above the NMOS, either side of its vss strip
    y_in = nmos.y1 + 0.45
    gate_set, gate_reset = nmos.gates
    x_set, x_reset = nmos.strips[1] - 0.41, nmos.strips[1] + 0.41
    for gate, x in ((gate_set, x_set), (gate_reset, x_reset)):
        box("GatPoly", gate.left, gate.top - 0.02, gate.right, y_in)
        canvas.poly_contact(x, y_in)
    vss = nmos.strips[1]
    y_rail = y_in + 0.35
    box("Metal1", vss - 0.08, nmos.y1 - 0.02, vss + 0.08, y_rail + 0.02)
    canvas.rail("vss", y_rail, y_rail + 0.4)
    return {"well": well, "y_in": y_in, "x_set": x_set, "x_reset": x_reset,
            "top": y_rail + 0.4, "rails": [("vss", y_rail, y_rail + 0.4)]}


# ----------------------------------------------------------------------------
# NOR latch
# ----------------------------------------------------------------------------

def nor_latch(canvas, band):
    """set = nor(drain_p, reset) and reset = nor(drain_n, set), NMOS on the vss
    rail below, PMOS under the vdd rail above. Each NOR has its drain input on
    the inner gate and its cross-coupled input on the outer one; the two
    cross-couplings are poly jumpers, one under the NMOS and one over the PMOS."""
    box, via = canvas.box, canvas.via
    width, _ = canvas.extent("nor_n")
    x_p, x_n = X_OUT, mirror(X_OUT + width)

    # reset's jumper to the set NOR's outer gate, under the NMOS
    y_jump_low = band["top"] + 0.35
    y_nmos = y_jump_low + 0.55
    nmos_p = canvas.device("nor_n", x_p, y_nmos)
    nmos_n = canvas.device("nor_n", x_n, y_nmos)
    y_jog = nmos_p.y1 + 0.35
    y_pmos = y_jog + 0.35
    pmos_p = canvas.device("nor_p", x_p, y_pmos)
    pmos_n = canvas.device("nor_p", x_n, y_pmos)

    # one pSD over both PMOS, too close to stand apart
    box("pSD", pmos_p.x0 - 0.18, pmos_p.y0 - 0.3, pmos_n.x1 + 0.18, pmos_p.y1 + 0.3)

    # common gates
    for nmos, pmos in ((nmos_p, pmos_p), (nmos_n, pmos_n)):
        for low, high in zip(nmos.gates, pmos.gates):
            box("GatPoly", low.left, low.top, low.right, high.bottom)

    # vss strips down to the rail below
    for nmos in (nmos_p, nmos_n):
        for x in (nmos.strips[0], nmos.strips[-1]):
            box("Metal1", x - 0.08, band["top"] - 0.1, x + 0.08, nmos.y0 + 0.02)

    # outputs: NMOS middle strip to the PMOS inner strip
    set_in, set_out = nmos_p.strips[1], pmos_p.strips[-1]
    reset_in, reset_out = nmos_n.strips[1], pmos_n.strips[0]
    for middle, inner in ((set_in, set_out), (reset_in, reset_out)):
        box("Metal1", middle - 0.08, nmos_p.y1 - 0.02, middle + 0.08, y_jog + 0.1)
        box("Metal1", min(middle, inner) - 0.08, y_jog - 0.1, max(middle, inner) + 0.08, y_jog + 0.1)
        box("Metal1", inner - 0.08, y_jog - 0.1, inner + 0.08, pmos_p.y0 + 0.02)

    # set and reset down to the inverters, set on Metal2, reset on Metal1
    x_set_down, x_reset_down = 2.71, 3.6
    y_in = band["y_in"]
    for x in (x_set_down, x_reset_down):
        via(x, y_jog)
        box("Metal2", x - 0.1, y_in, x + 0.1, y_jog)
    via(x_reset_down, y_in)
    box("Metal2", band["x_set"] - 0.1, y_in - 0.145, x_set_down + 0.1, y_in + 0.145)
    via(band["x_set"], y_in)
    box("Metal1", band["x_reset"] - 0.15, y_in - 0.1, x_reset_down, y_in + 0.1)

    # jumper under the NMOS: set NOR outer gate to reset's middle strip
    gate = nmos_p.gates[0]
    y_low = y_jump_low
    box("GatPoly", gate.left, y_low - 0.1, gate.right, gate.bottom)
    box("GatPoly", gate.left, y_low - 0.1, reset_in, y_low + 0.1)
    canvas.poly_contact(reset_in, y_low)
    box("Metal1", reset_in - 0.08, y_low, reset_in + 0.08, y_nmos + 0.02)

    # drain inputs on the inner gates, contacted over the PMOS
    top = pmos_p.y1
    y_drain = top + 0.35
    x_drain_n = pmos_n.gates[0].right + 0.04
    x_drain_p = mirror(x_drain_n)
    for gate, x in ((pmos_p.gates[1], x_drain_p), (pmos_n.gates[0], x_drain_n)):
        box("GatPoly", gate.left, top, gate.right, y_drain + 0.15)
        canvas.poly_contact(x, y_drain, slim=True)
    via_p, via_n = x_drain_p - 0.02, x_drain_n + 0.02
    via(via_p, y_drain, wide=False)
    via(via_n, y_drain, wide=False)

    # Each landing is widened to 0.34 um to reach the Metal1 minimum area,
    # since the stack strip below and the output strip beside leave no height.
    for x in (via_n - 0.12, mirror(via_n - 0.12) - 0.34):
        box("Metal1", x, y_drain - 0.15, x + 0.34, y_drain + 0.15)

    # jumper over the PMOS: set's inner strip to the reset NOR outer gate
    y_high = y_drain + 0.55
    box("Metal1", set_out - 0.08, top - 0.02, set_out + 0.08, y_high + 0.15)
    box("Metal1", reset_out - 0.08, top - 0.02, reset_out + 0.08, y_high + 0.15)
    canvas.poly_contact(set_out, y_high)
    gate = pmos_n.gates[1]
    box("GatPoly", gate.left, top, gate.right, y_high + 0.1)
    box("GatPoly", set_out, y_high - 0.1, gate.right, y_high + 0.1)

    # set and reset up to the hold switches
    x_set_up, x_reset_up = 2.74, mirror(2.74)
    via(x_set_up, y_high)
    via(x_reset_up, y_high)

    # vdd strips up to the rail
    y_rail = y_high + 0.35
    for x in (pmos_p.strips[0], pmos_n.strips[-1]):
        box("Metal1", x - 0.08, top - 0.02, x + 0.08, y_rail + 0.02)
    canvas.rail("vdd", y_rail, y_rail + 0.4)
    return {"well": nmos_p.y1 + 0.39, "top": y_rail + 0.4,
            "drain": ((via_p, y_drain), (via_n, y_drain)),
            "up": ((x_set_up, y_high), (x_reset_up, y_high)),
            "rails": [("vdd", y_rail, y_rail + 0.4)]}


# ----------------------------------------------------------------------------
# Input stage
# ----------------------------------------------------------------------------

def input_stage(canvas, band):
    """Precharge on the vdd rail below, then hold switch, input pair and tail
    under the vss rail above. Per side the drain is the outer strip column
    and the tail the inner one."""
    box, via = canvas.box, canvas.via

    # clk bar under the precharge gates, contacted in the middle
    y_bar = band["top"] + 0.35
    y_pre = y_bar + 0.35
    width, _ = canvas.extent("precharge")
    pre_p = canvas.device("precharge", X_OUT, y_pre)
    pre_n = canvas.device("precharge", mirror(X_OUT + width), y_pre)
    left, right = pre_p.gates[0], pre_n.gates[0]
    box("GatPoly", left.left, y_bar - 0.1, right.right, y_bar + 0.1)
    for gate in (left, right):
        box("GatPoly", gate.left, y_bar, gate.right, gate.bottom)
    canvas.poly_contact(XC, y_bar)
    via(XC, y_bar)

    # precharge sources down to the rail
    for pre in (pre_p, pre_n):
        inner = pre.strips[-1] if pre is pre_p else pre.strips[0]
        box("Metal1", inner - 0.08, band["top"] - 0.1, inner + 0.08, pre.y0 + 0.02)
    well_top = pre_p.y1 + 0.31

    # hold switches, gates contacted below on the inner side
    y_contact = pre_p.y1 + 0.55
    y_hold = y_contact + 0.33
    width, _ = canvas.extent("hold")
    hold_p = canvas.device("hold", X_OUT, y_hold)
    hold_n = canvas.device("hold", mirror(X_OUT + width), y_hold)
    x_hold_p, x_hold_n = hold_p.strips[0] + 0.41, mirror(hold_p.strips[0] + 0.41)
    for hold, x in ((hold_p, x_hold_p), (hold_n, x_hold_n)):
        gate = hold.gates[0]
        box("GatPoly", gate.left, y_contact, gate.right, gate.bottom)
        canvas.poly_contact(x, y_contact)
        via(x, y_contact)

    # input pair
    y_pair = hold_p.y1 + 0.57
    width, _ = canvas.extent("pair")
    pair_p = canvas.device("pair", X_OUT, y_pair)
    pair_n = canvas.device("pair", mirror(X_OUT + width), y_pair)

    # drain columns, outer strips from the precharge to the pair
    for x in (pair_p.strips[0], pair_n.strips[-1]):
        box("Metal1", x - 0.08, y_pre - 0.02, x + 0.08, pair_p.y1)

    # input gates, contacted above the pair
    top = pair_p.y1
    y_input = top + 0.335
    for device, x in ((pair_p, X_INP), (pair_n, X_INN)):
        gate = device.gates[0]
        box("GatPoly", gate.left, top, gate.right, top + 0.485)
        canvas.poly_contact(x, y_input)
        via(x, y_input)
    INPUTS[:] = [y_input]

    # tail columns, inner strips up to the tail bar
    y_tail_bar = y_input + 0.45
    for inner in ((hold_p.strips[-1], pair_p.strips[-1]), (hold_n.strips[0], pair_n.strips[0])):
        box("Metal1", min(inner) - 0.08, y_hold, max(inner) + 0.08, y_tail_bar + 0.1)
    box("Metal1", hold_p.strips[-1] - 0.08, y_tail_bar - 0.1, hold_n.strips[0] + 0.08, y_tail_bar + 0.1)

    # tail, its drain down to the bar, sources up to the rail, clk on top
    width, _ = canvas.extent("tail")
    tail = canvas.device("tail", XC - width / 2, y_tail_bar + 0.28)
    box("Metal1", XC - 0.08, y_tail_bar, XC + 0.08, tail.y0 + 0.02)
    y_clk = tail.y1 + 0.35
    for gate in tail.gates:
        box("GatPoly", gate.left, gate.top - 0.02, gate.right, y_clk)
    box("GatPoly", tail.gates[0].left, y_clk - 0.15, tail.gates[-1].right, y_clk + 0.15)
    canvas.poly_contact(XC, y_clk)
    via(XC, y_clk)
    y_rail = y_clk + 0.35
    for x in (tail.strips[0], tail.strips[-1]):
        box("Metal1", x - 0.08, tail.y1 - 0.02, x + 0.08, y_rail + 0.02)
    canvas.rail("vss", y_rail, y_rail + 0.4)

    return {"well": well_top, "top": y_rail + 0.4, "y_bar": y_bar, "y_clk": y_clk,
            "y_input": y_input,
            "drain": ((pair_p.strips[0], y_pre + 0.17), (pair_n.strips[-1], y_pre + 0.17)),
            "hold": ((x_hold_p, y_contact), (x_hold_n, y_contact)),
            "rails": [("vss", y_rail, y_rail + 0.4)]}


# ----------------------------------------------------------------------------
# Routes between the rows
# ----------------------------------------------------------------------------

def routes(canvas, nor, stage):
    """drain_p, drain_n, set and reset between the NOR latch and the input
    stage on Metal2, each side jogging outwards just above its via."""
    box, via = canvas.box, canvas.via
    for (x_from, y_from), (x_to, y_to) in zip(nor["drain"] + nor["up"], stage["drain"] + stage["hold"]):
        box("Metal2", min(x_from, x_to) - 0.1, y_from - 0.145, max(x_from, x_to) + 0.1, y_from + 0.145)
        box("Metal2", x_to - 0.1, y_from, x_to + 0.1, y_to)
    for x, y in stage["drain"]:
        via(x, y, wide=False)


def clock(canvas, band, stage):
    """clk from its pin up the right, across above the latch, then up the
    axis to the precharge bar and the tail."""
    box = canvas.box
    y_turn = band["y_turn"]
    box("Metal2", X_CLK - 0.1, 0, X_CLK + 0.1, y_turn + 0.145)
    box("Metal2", XC - 0.1, y_turn - 0.145, X_CLK + 0.1, y_turn + 0.145)
    box("Metal2", XC - 0.1, y_turn - 0.145, XC + 0.1, stage["y_clk"])
    canvas.label("Metal2", "clk", X_CLK, 0.2)


# ----------------------------------------------------------------------------
# Rails and wells
# ----------------------------------------------------------------------------

def rails(canvas, height, wells):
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
    box("Activ", 0.3, height - 0.66, WIDTH - 0.3, height - 0.24)
    x = 0.5
    while x < WIDTH - 0.4:
        cut("Cont", x, height - 0.45)
        x += 0.5
    for bottom, top in wells:
        box("NWell", 0, bottom, WIDTH, top)


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def draw(layout):
    cell = layout.create_cell("tdc_sampler")
    canvas = Canvas(layout, cell)
    band = latch(canvas)
    inv = inverters(canvas, band)
    nor = nor_latch(canvas, inv)
    stage = input_stage(canvas, nor)
    routes(canvas, nor, stage)
    band["y_turn"] = inv["well"] + 0.56
    clock(canvas, band, stage)

    # empty row under the vdd rail: well clear of the tail's rail tap
    height = stage["top"] + 1.16
    rails(canvas, height, [(band["well"], inv["well"]), (nor["well"], stage["well"]),
                           (height - 0.9, height)])

    # input lines to the top edge, or the riser the core takes up to Metal4
    y_input = INPUTS[0]
    y_end = height if INPUT_LINES else y_input + RISER
    for x in (X_INP, X_INN):
        canvas.box("Metal2", x - 0.1, y_input - 0.145, x + 0.1, y_end)
    y_pin = height - 0.2 if INPUT_LINES else y_input + RISER - 0.2
    canvas.label("Metal2", "inp", X_INP, y_pin)
    canvas.label("Metal2", "inn", X_INN, y_pin)

    RAILS[:] = [("vdd", band["top"] - 0.3, band["top"])] + inv["rails"] + nor["rails"] + stage["rails"]
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw(layout)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
