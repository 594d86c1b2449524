# ----------------------------------------------------------------------------
# tdc_delayline.py    drawn delay line with bias, SG13_dev PCells
# ----------------------------------------------------------------------------
# Imported by layout/tdc_core.py, which calls draw() on the core's top cell.
# Units are um. y = 0 is the lower edge, where the taps leave for the samplers.

import pya

# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

# cells of the row; each name keeps its slot, counted from the input end
ROW = [
    "DL",
    "D0", "D1", "D2", "D3", "D4", "D5", "D6", "D7",
    "D8", "D9", "D10", "D11", "D12", "D13", "D14", "D15",
    "D16",
]

# switch gate of each PMOS diode unit, as in tdc_bias.spice
FINE_UNITS   = 3
COARSE_UNITS = 13
SWITCH_GATE = {f"XMPU{k}": "vdd" if k <= FINE_UNITS else "rng" for k in range(1, COARSE_UNITS + 1)}

# Diode row order. The fine units (places 2, 7, 12), the coarse units and the
# two vbn units (places 5, 9) all have their centroid on place 7, and each
# group is mirror symmetric about it. The vbn diode sits under XMPN1.
DIODE_ORDER = ["XMPU4", "XMPU5", "XMPU1", "XMPU6", "XMPU7",
               "XMPN1", "XMPU8", "XMPU2", "XMPU9", "XMPN2",
               "XMPU10", "XMPU11", "XMPU3", "XMPU12", "XMPU13"]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

PITCH  = 5.0       # delay cell pitch, also the sampler pitch

# finger widths and counts, as in the schematics
W_LOAD   = 3.0     # cell load finger and PMOS diode unit
W_PAIR   = 2.0     # input pair finger, one a side
W_TAIL   = 2.0     # tail finger
W_VBND   = 2.0     # vbn diode
MIRROR   = 26      # mirror fingers: XMREF on the centre two, XMMIR the rest

Y_LOAD = 2.10                       # PMOS band: loads, diode units
Y_PAIR = Y_LOAD + W_LOAD + 0.70     # NMOS band: input pair, range switches
Y_TAIL = Y_PAIR + max(W_PAIR, W_VBND) + 1.95   # NMOS band: tails, mirror
Y_N    = Y_PAIR + 0.50              # tn jump track (Metal3)
Y_P    = Y_PAIR + W_PAIR + 0.70     # tp jump track, clear of Y_N
Y_VBP  = 1.36                       # vbp line (Metal3)
Y_VBN  = Y_TAIL + W_TAIL + 0.75     # vbn line (Metal3)
Y_VDDG = Y_PAIR + 2.15              # always-on switch gates (Metal3)
Y_RNG  = Y_PAIR + 2.85              # range switch gates (Metal3)
VDD_RAIL = (0.14, 0.94)
VSS_RAIL = (Y_VBN + 0.35, Y_VBN + 1.15)
VDD_Y  = sum(VDD_RAIL) / 2
VSS_Y  = sum(VSS_RAIL) / 2
NW_TOP = Y_LOAD + W_LOAD + 0.31

# tops of the device bands
LOAD_TOP = Y_LOAD + W_LOAD
PAIR_TOP = Y_PAIR + W_PAIR
TAIL_TOP = Y_TAIL + W_TAIL

COLUMN   = 1.6                                  # diode unit column pitch
X_DIODE  = -3.41 - (len(DIODE_ORDER) + 1) * COLUMN   # first diode column (dummy)
X_MIRROR = -1.99 - (MIRROR * 0.88 + 0.3)        # mirror row, left Activ edge
X_CAPP   = X_DIODE - 3.09                       # XMCP, right Activ edge (rotated)
X_CAPN   = X_CAPP - 12.2                        # XMCN, right Activ edge (rotated)
X_LEFT   = X_CAPN - 10.8
X_RIGHT  = 18 * PITCH + 0.5

# ----------------------------------------------------------------------------
# Layout and primitives
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}
PINS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50}

layout = top = None
layer = {}
devices = {}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def cut(name, x, y):
    half = 0.08 if name == "Cont" else 0.095
    box(name, x - half, y - half, x + half, y + half)


def stack(x, y):
    """Metal1 to Metal3 at one point."""
    cut("Via1", x, y)
    box("Metal2", x - 0.18, y - 0.21, x + 0.18, y + 0.21)
    cut("Via2", x, y)


def upper_stack(x, y):
    """Metal2 to Metal4 at one point."""
    cut("Via2", x, y)
    box("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
    cut("Via3", x, y)


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cut("Cont", x, y)


def label(metal, text, x, y):
    """Port on a metal: a pin shape (datatype 2) and its text (datatype 25)."""
    pin = layout.layer(PINS[metal], 2)
    top.shapes(pin).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(layout.layer(PINS[metal], 25)).insert(pya.DText(text, x, y))


def device(kind, x, y, w, l, ng=1, rotate=False):
    """Place a kit PCell with its Activ's lower left corner at (x, y)."""
    key = (kind, w, l, ng)
    if key not in devices:
        devices[key] = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
    rotation = 1 if rotate else 0
    top.insert(pya.DCellInstArray(devices[key].cell_index(), pya.DTrans(rotation, False, x, y)))


def strips(x0, pitch, count):
    return [x0 + 0.15 + pitch * i for i in range(count)]


# ----------------------------------------------------------------------------
# Delay cell
# ----------------------------------------------------------------------------

def slot_of(name):
    return 0 if name == "DL" else int(name[1:]) + 1


def delay_cell(name):
    c = (slot_of(name) + 0.5) * PITCH

    # devices
    device("pmos", c - 2.07, Y_LOAD, f"{6 * W_LOAD:g}u", "0.26u", 6)
    device("nmos", c - 0.66, Y_PAIR, f"{2 * W_PAIR:g}u", "0.13u", 2)
    device("nmos", c - 2.07, Y_TAIL, f"{6 * W_TAIL:g}u", "0.26u", 6)
    s = strips(c - 2.07, 0.64, 7)

    # loads: outp | vdd | outp | vdd | outn | vdd | outn
    for x in (s[0], s[2], s[4], s[6]):
        box("Metal1", x - 0.08, LOAD_TOP, x + 0.08, LOAD_TOP + 0.38)
    for x in (s[1], s[3], s[5]):
        box("Metal1", x - 0.08, VDD_RAIL[0] + 0.4, x + 0.08, Y_LOAD)
    box("Metal1", c - 2.0, LOAD_TOP + 0.18, c - 0.43, LOAD_TOP + 0.38)
    box("Metal1", c + 0.43, LOAD_TOP + 0.18, c + 2.0, LOAD_TOP + 0.38)
    box("Metal1", s[3] - 0.08, LOAD_TOP, s[3] + 0.08, LOAD_TOP + 0.48)

    # load gates to vbp
    box("GatPoly", c - 2.07, Y_LOAD - 0.52, c + 2.07, Y_LOAD - 0.07)
    cut("Cont", s[0], Y_LOAD - 0.37)
    box("Metal1", s[0] - 0.145, Y_LOAD - 0.94, s[0] + 0.145, Y_LOAD - 0.24)
    stack(s[0], Y_VBP)

    # input pair: drains down to the loads, tail straight up
    for x in (c - 0.51, c + 0.51):
        box("Metal1", x - 0.08, LOAD_TOP + 0.18, x + 0.08, Y_PAIR)
    box("Metal1", c - 0.08, PAIR_TOP, c + 0.08, Y_TAIL - 0.2)

    # tap vias: tp on the pair's drain, tn on the outer end of its bar
    box("Metal1", c - 0.715, Y_PAIR + 0.355, c - 0.43, Y_PAIR + 0.645)
    cut("Via1", c - 0.61, Y_PAIR + 0.5)
    box("Metal1", s[6] - 0.145, LOAD_TOP + 0.175, s[6] + 0.145, LOAD_TOP + 0.385)
    cut("Via1", s[6], LOAD_TOP + 0.28)

    # inn gate, jogged left of the tail strip and run left on Metal1
    box("GatPoly", c - 0.9, PAIR_TOP + 0.18, c - 0.19, PAIR_TOP + 0.48)
    cut("Cont", c - 0.75, PAIR_TOP + 0.33)
    box("Metal1", c - 1.745, PAIR_TOP + 0.2, c - 0.62, PAIR_TOP + 0.46)
    cut("Via1", c - 1.6, PAIR_TOP + 0.33)

    # inp gate, carried over the inn route on poly to land left of tp
    box("GatPoly", c + 0.19, PAIR_TOP + 0.18, c + 0.32, PAIR_TOP + 0.98)
    box("GatPoly", c - 1.3, PAIR_TOP + 0.68, c + 0.32, PAIR_TOP + 0.98)
    cut("Cont", c - 1.15, PAIR_TOP + 0.83)
    box("Metal1", c - 1.295, PAIR_TOP + 0.7, c - 1.005, PAIR_TOP + 1.27)
    cut("Via1", c - 1.15, PAIR_TOP + 1.12)

    # tails: vss | tail | vss | tail | vss | tail | vss
    for x in (s[1], s[3], s[5]):
        box("Metal1", x - 0.08, Y_TAIL - 0.45, x + 0.08, Y_TAIL)
    for x in (s[0], s[2], s[4], s[6]):
        box("Metal1", x - 0.08, TAIL_TOP, x + 0.08, VSS_RAIL[0] + 0.4)
    box("Metal1", c - 1.36, Y_TAIL - 0.45, c + 1.36, Y_TAIL - 0.2)

    # tail gates to vbn
    box("GatPoly", c - 1.73, TAIL_TOP + 0.07, c + 1.73, TAIL_TOP + 0.48)
    cut("Cont", c, TAIL_TOP + 0.33)
    box("Metal1", c - 0.145, TAIL_TOP + 0.2, c + 0.145, TAIL_TOP + 0.9)
    stack(c, Y_VBN)

    # taps: Metal2 from each tap via up to its jump track. The sampler run
    # leaves from the lower end of a load drain strip (s[2] for tp, whose
    # centre is 0.03 um from the run, s[6] for tn), through a stack to
    # Metal4, so that the run no longer crosses the 3 um load band; that took
    # 0.2 fF a side off the extracted wiring (design notes, section 10.4).
    y_tp, y_tn = Y_PAIR + 0.5, LOAD_TOP + 0.28
    box("Metal2", c - 0.71, y_tp - 0.145, c - 0.51, Y_P + 0.145)
    box("Metal2", s[6] - 0.1, y_tn - 0.145, s[6] + 0.1, Y_N + 0.145)
    if name not in ("DL", "D16"):
        index = int(name[1:])
        y_low = Y_LOAD + 0.35
        for x, tap in ((c - 0.61, f"tp{index}"), (s[6], f"tn{index}")):
            box("Metal1", x - 0.145, y_low - 0.2, x + 0.145, y_low + 0.2)
            cut("Via1", x, y_low)
            box("Metal2", x - 0.145, y_low - 0.25, x + 0.145, y_low + 0.25)
            upper_stack(x, y_low)
            box("Metal4", x - 0.1, 0, x + 0.1, y_low + 0.25)
            label("Metal4", tap, x, 0.1)

    # jumps to the next cell's gates; DL feeds nothing, D16 has no next
    if name not in ("DL", "D16"):
        cut("Via2", c - 0.61, Y_P)
        cut("Via2", s[6], Y_N)
        box("Metal3", c - 0.755, Y_P - 0.1, c + PITCH - 1.005, Y_P + 0.1)
        box("Metal3", s[6] - 0.145, Y_N - 0.1, c + PITCH - 1.455, Y_N + 0.1)

    # input landings: DL ties inp to vdd and inn to vss
    if name == "DL":
        box("Metal2", c - 1.25, VDD_Y - 0.145, c - 1.05, PAIR_TOP + 1.265)
        cut("Via1", c - 1.15, VDD_Y)
        box("Metal2", c - 1.7, PAIR_TOP + 0.185, c - 1.5, VSS_Y + 0.145)
        cut("Via1", c - 1.6, VSS_Y)
    else:
        box("Metal2", c - 1.25, Y_P - 0.17, c - 1.05, PAIR_TOP + 1.265)
        box("Metal2", c - 1.7, Y_N - 0.145, c - 1.5, PAIR_TOP + 0.475)
        cut("Via2", c - 1.15, Y_P)
        cut("Via2", c - 1.6, Y_N)


def input_stubs():
    """inp and inn reach D0 on the jump tracks, over the DL slot."""
    c = 0.5 * PITCH
    box("Metal3", c - 0.755, Y_P - 0.1, c + PITCH - 1.005, Y_P + 0.1)
    box("Metal3", c + 1.775, Y_N - 0.1, c + PITCH - 1.455, Y_N + 0.1)
    label("Metal3", "inp", c, Y_P)
    label("Metal3", "inn", c + 2.5, Y_N)


# ----------------------------------------------------------------------------
# Bias: diode units and range switches
# ----------------------------------------------------------------------------

def diode_units():
    columns = ["dummy"] + DIODE_ORDER + ["dummy"]
    for j, unit in enumerate(columns):
        x = X_DIODE + j * COLUMN
        device("pmos", x, Y_LOAD, f"{W_LOAD:g}u", "0.26u")
        box("Metal1", x + 0.07, VDD_RAIL[0] + 0.4, x + 0.23, Y_LOAD)

        # dummy: gate and both sides on vdd
        if unit == "dummy":
            box("Metal1", x + 0.71, VDD_RAIL[0] + 0.4, x + 0.87, Y_LOAD)
            box("GatPoly", x + 0.32, LOAD_TOP + 0.18, x + 0.62, LOAD_TOP + 0.48)
            cut("Cont", x + 0.47, LOAD_TOP + 0.33)
            box("Metal1", x + 0.07, LOAD_TOP, x + 0.23, LOAD_TOP + 0.46)
            box("Metal1", x + 0.07, LOAD_TOP + 0.2, x + 0.62, LOAD_TOP + 0.46)
            continue

        # gate to vbp, drain up to the switch or to the vbn diode
        cut("Cont", x + 0.79, Y_LOAD - 0.37)
        box("Metal1", x + 0.645, Y_LOAD - 0.94, x + 0.935, Y_LOAD - 0.24)
        stack(x + 0.79, Y_VBP)
        box("Metal1", x + 0.71, LOAD_TOP, x + 0.87, Y_PAIR)

        if unit == "XMPN1":
            vbn_diode(x)
        elif unit.startswith("XMPN"):
            vbn_unit(x)
        else:
            range_switch(x, SWITCH_GATE[unit])

    first = X_DIODE + COLUMN
    last = X_DIODE + len(DIODE_ORDER) * COLUMN + 0.94
    box("GatPoly", first, Y_LOAD - 0.52, last, Y_LOAD - 0.07)

    # one implant over the row, because the units' own pSD leave 0.3 um gaps
    box("pSD", X_DIODE - 0.18, Y_LOAD - 0.3, last + COLUMN + 0.18, LOAD_TOP + 0.3)


def range_switch(x, gate):
    device("nmos", x + 0.13, Y_PAIR, "1u", "0.13u")

    # vbp side down to the vbp line
    box("Metal1", x + 0.175, Y_PAIR + 0.355, x + 0.385, Y_PAIR + 0.645)
    cut("Via1", x + 0.28, Y_PAIR + 0.5)
    box("Metal2", x + 0.18, Y_VBP - 0.145, x + 0.38, Y_PAIR + 0.645)
    cut("Via2", x + 0.28, Y_VBP)

    # gate up to its line
    xg = x + 0.535
    poly_contact(xg, Y_PAIR + 1.33)
    box("Metal1", xg - 0.145, Y_PAIR + 1.2, xg + 0.145, Y_PAIR + 1.75)
    cut("Via1", xg, Y_PAIR + 1.6)
    y_line = Y_VDDG if gate == "vdd" else Y_RNG
    box("Metal2", xg - 0.1, Y_PAIR + 1.455, xg + 0.1, y_line + 0.145)
    cut("Via2", xg, y_line)


def vbn_diode(x):
    device("nmos", x, Y_PAIR, f"{W_VBND:g}u", "0.26u")
    top = Y_PAIR + W_VBND

    # gate joined to drain on Metal1, then up to the vbn line
    poly_contact(x + 0.47, top + 0.33)
    box("Metal1", x + 0.34, top + 0.2, x + 0.87, top + 0.46)
    box("Metal1", x + 0.645, top, x + 0.935, top + 0.945)
    cut("Via1", x + 0.79, top + 0.8)
    box("Metal2", x + 0.69, top + 0.655, x + 0.89, Y_VBN + 0.21)
    cut("Via2", x + 0.79, Y_VBN)

    # source up to vss
    box("Metal1", x + 0.045, Y_PAIR + 0.355, x + 0.255, Y_PAIR + 0.645)
    cut("Via1", x + 0.15, Y_PAIR + 0.5)
    box("Metal2", x + 0.05, Y_PAIR + 0.355, x + 0.25, VSS_Y + 0.145)
    cut("Via1", x + 0.15, VSS_Y)


def vbn_unit(x):
    """A second PMOS unit into the vbn diode: its drain up to the vbn line."""
    box("Metal1", x + 0.645, Y_PAIR, x + 0.935, Y_PAIR + 0.29)
    cut("Via1", x + 0.79, Y_PAIR + 0.145)
    box("Metal2", x + 0.69, Y_PAIR, x + 0.89, Y_VBN + 0.21)
    cut("Via2", x + 0.79, Y_VBN)


# ----------------------------------------------------------------------------
# Bias: NMOS mirror
# ----------------------------------------------------------------------------

def mirror():
    # XMREF on the two fingers of the drain nearest the centre, XMMIR on
    # the other drains; sources on the even strips, so both ends are vss
    device("nmos", X_MIRROR, Y_TAIL, f"{MIRROR}u", "0.5u", MIRROR)
    top = Y_TAIL + 1
    t = strips(X_MIRROR, 0.88, MIRROR + 1)
    ref = MIRROR // 2 if MIRROR % 4 == 2 else MIRROR // 2 - 1
    for i, x in enumerate(t):
        if i % 2 == 0:
            box("Metal1", x - 0.08, top, x + 0.08, VSS_RAIL[0] + 0.4)
        elif i != ref:
            box("Metal1", x - 0.08, Y_TAIL - 0.45, x + 0.08, Y_TAIL)
    box("Metal1", t[1] - 0.08, Y_TAIL - 0.45, t[-2] + 0.2, Y_TAIL - 0.2)

    # vbp bar down to the vbp line
    cut("Via1", t[-2], Y_TAIL - 0.325)
    box("Metal2", t[-2] - 0.1, Y_VBP - 0.145, t[-2] + 0.1, Y_TAIL - 0.18)
    cut("Via2", t[-2], Y_VBP)

    # gates to iref, diode-connected through XMREF's drain
    box("GatPoly", X_MIRROR + 0.34, top + 0.07, t[-1] - 0.19, top + 0.48)
    cut("Cont", t[ref], top + 0.33)
    box("Metal1", t[ref] - 0.08, top, t[ref] + 0.08, top + 0.3)
    box("Metal1", t[ref] - 0.145, top + 0.2, t[ref] + 0.145, top + 0.9)
    label("Metal1", "iref", t[ref], top + 0.7)

    # end dummies, every terminal on vss
    for x in (X_MIRROR - 1.39, t[-1] + 0.15 + 0.21):
        device("nmos", x, Y_TAIL, "1u", "0.5u")
        for xs in (x + 0.15, x + 1.03):
            box("Metal1", xs - 0.08, top, xs + 0.08, VSS_RAIL[0] + 0.4)
        box("GatPoly", x + 0.34, top + 0.18, x + 0.84, top + 0.48)
        cut("Cont", x + 0.59, top + 0.33)
        box("Metal1", x + 0.07, top + 0.2, x + 0.72, top + 0.46)


# ----------------------------------------------------------------------------
# Bias: decoupling and gate lines
# ----------------------------------------------------------------------------

def decoupling():
    # XMCP, rotated so that the 10 um width runs along the row
    y = 1.4
    device("pmos", X_CAPP, y, "10u", "5u", rotate=True)
    for xs in (X_CAPP - 9.5, X_CAPP - 5.0, X_CAPP - 0.5):
        box("Metal1", xs - 0.2, VDD_RAIL[1] - 0.1, xs + 0.2, y + 0.23)
    box("Metal1", X_CAPP - 10.6, VDD_RAIL[0], X_CAPP - 10.2, y + 5.61)
    box("Metal1", X_CAPP - 10.6, y + 5.45, X_CAPP - 9.9, y + 5.61)
    box("GatPoly", X_CAPP, y + 0.6, X_CAPP + 0.6, y + 1.2)
    cut("Cont", X_CAPP + 0.38, y + 0.9)
    box("Metal1", X_CAPP + 0.235, y + 0.7, X_CAPP + 0.525, y + 1.1)
    cut("Via1", X_CAPP + 0.38, y + 0.9)
    box("Metal2", X_CAPP + 0.28, Y_VBP - 0.145, X_CAPP + 0.48, y + 1.1)
    cut("Via2", X_CAPP + 0.38, Y_VBP)
    box("NWell", X_CAPP - 10.9, 0, X_CAPP + 0.6, y + 5.68 + 0.31)

    # XMCN, outside the well
    y = 2.6
    device("nmos", X_CAPN, y, "10u", "5u", rotate=True)
    for xs in (X_CAPN - 9.5, X_CAPN - 5.0, X_CAPN - 0.5):
        box("Metal1", xs - 0.2, y + 5.45, xs + 0.2, VSS_RAIL[0] + 0.1)
    box("Metal1", X_CAPN - 10.6, y + 0.07, X_CAPN - 10.2, VSS_RAIL[0] + 0.1)
    box("Metal1", X_CAPN - 10.6, y + 0.07, X_CAPN - 9.9, y + 0.23)
    box("GatPoly", X_CAPN, y + 4.5, X_CAPN + 0.6, y + 5.1)
    cut("Cont", X_CAPN + 0.38, y + 4.8)
    box("Metal1", X_CAPN + 0.235, y + 4.6, X_CAPN + 0.525, y + 5.0)
    cut("Via1", X_CAPN + 0.38, y + 4.8)
    box("Metal2", X_CAPN + 0.28, y + 4.6, X_CAPN + 0.48, Y_VBN + 0.145)
    cut("Via2", X_CAPN + 0.38, Y_VBN)


def gate_lines():
    x0 = X_DIODE - 0.6
    x1 = X_DIODE + (len(DIODE_ORDER) + 1) * COLUMN
    box("Metal3", x0, Y_VDDG - 0.1, x1, Y_VDDG + 0.1)
    box("Metal3", x0, Y_RNG - 0.1, x1, Y_RNG + 0.1)
    label("Metal3", "rng", x0 + 0.2, Y_RNG)

    # always-on gates to vdd
    cut("Via2", x0 + 0.2, Y_VDDG)
    box("Metal2", x0 + 0.1, VDD_Y - 0.145, x0 + 0.3, Y_VDDG + 0.145)
    cut("Via1", x0 + 0.2, VDD_Y)

    box("Metal3", X_CAPP + 0.2, Y_VBP - 0.1, X_RIGHT - 0.5, Y_VBP + 0.1)
    box("Metal3", X_CAPN + 0.2, Y_VBN - 0.1, X_RIGHT - 0.5, Y_VBN + 0.1)


# ----------------------------------------------------------------------------
# Rails, well and ties
# ----------------------------------------------------------------------------

def rails():
    box("Metal1", X_LEFT, VDD_RAIL[0], X_RIGHT, VDD_RAIL[1])
    box("Metal1", X_LEFT, VSS_RAIL[0], X_RIGHT, VSS_RAIL[1])
    label("Metal1", "vdd", X_RIGHT - 1.0, VDD_Y)
    label("Metal1", "vss", X_RIGHT - 1.0, VSS_Y)

    # ntap under vdd, inside the well band
    x_well = X_CAPP - 10.9
    box("NWell", x_well, 0, X_RIGHT, NW_TOP)
    box("Activ", x_well + 0.24, 0.24, X_RIGHT - 0.24, 0.84)
    x = x_well + 0.5
    while x < X_RIGHT - 0.5:
        cut("Cont", x, 0.54)
        x += 0.5

    # ptap under vss, the whole width
    box("Activ", X_LEFT + 0.1, VSS_RAIL[0] + 0.1, X_RIGHT - 0.1, VSS_RAIL[1] - 0.1)
    box("pSD", X_LEFT + 0.07, VSS_RAIL[0] + 0.07, X_RIGHT - 0.07, VSS_RAIL[1] - 0.07)
    x = X_LEFT + 0.4
    while x < X_RIGHT - 0.4:
        cut("Cont", x, VSS_Y)
        x += 0.5


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def draw(cell):
    """Draws the line, its bias and its port labels into cell."""
    global layout, top
    layout, top = cell.layout(), cell
    layer.clear()
    layer.update({name: layout.layer(*spec) for name, spec in LAYERS.items()})
    devices.clear()

    for name in ROW:
        delay_cell(name)
    input_stubs()
    diode_units()
    mirror()
    decoupling()
    gate_lines()
    rails()
