# ----------------------------------------------------------------------------
# tdc_core.py    drawn core: line, bias and samplers under the taps
# ----------------------------------------------------------------------------
# Run from the project root with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:
#   klayout -zz -r layout/tdc_core.py [-rd png=doc/tdc_core_layout.png]
# Units are um. The line keeps its own coordinates; the samplers hang below
# its lower edge (y = 0), one a slot, at the cell pitch.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tdc_delayline as line  # noqa: E402
import tdc_sampler as sampler  # noqa: E402

GDS = "build/gds/tdc_core.gds"

# slot 0 holds DL, slots 1 to 16 the tapped cells, slot 17 D16
SLOTS = 18
DUMMY_SLOTS = (0, SLOTS - 1)

PIN = 2
TEXT = 25
LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
}

# right-hand strap that ties the samplers' vss rail to the line's
STRAP_X = (line.X_RIGHT + 0.4, line.X_RIGHT + 1.4)
VDD_STRAP_X = (STRAP_X[1] + 0.6, STRAP_X[1] + 1.6)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tdc_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, PIN)).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(layout.layer(number, TEXT)).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------------
# Sampler: pin places read from its labels, then the labels removed
# ----------------------------------------------------------------------------

def sampler_cell():
    sampler.INPUT_LINES = False
    cell = sampler.draw(layout)
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (PIN, TEXT):
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                pins[shape.text_string] = pya.DPoint(shape.text_dtrans.disp.x, shape.text_dtrans.disp.y)
        cell.shapes(index).clear()
    missing = {"inp", "inn", "clk", "q", "qb", "vdd", "vss"} - set(pins)
    if missing:
        raise RuntimeError(f"tdc_sampler has no label for {', '.join(sorted(missing))}")
    box_ = cell.dbbox()
    if box_.width() > line.PITCH + 1e-6:
        raise RuntimeError(f"tdc_sampler is {box_.width():.2f} um wide, over the {line.PITCH} um pitch")
    return cell, pins, box_


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

line.draw(top)
cell, pins, extent = sampler_cell()
height = extent.top
x_tp = line.PITCH / 2 - 0.61
x_tn = line.PITCH / 2 + 1.92

for slot in range(SLOTS):
    x0 = slot * line.PITCH
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x0, -height)))

    # taps: the line's Metal4 runs carry on down to the sampler inputs
    for x_line, pin in ((x_tp, "inp"), (x_tn, "inn")):
        if abs(pins[pin].x - x_line) > 1e-6:
            raise RuntimeError(f"sampler {pin} at {pins[pin].x:.3f} um, the line's tap at {x_line:.3f} um")
        x, y = x0 + pins[pin].x, pins[pin].y - height
        if slot in DUMMY_SLOTS:
            # inputs up to the line's vdd rail
            box("Metal2", x - 0.1, y, x + 0.1, line.VDD_Y + 0.145)
            cut("Via1", x, line.VDD_Y)
        else:
            cut("Via2", x, y)
            box("Metal3", x - 0.145, y - 0.25, x + 0.145, y + 0.25)
            cut("Via3", x, y)
            box("Metal4", x - 0.1, y - 0.25, x + 0.1, 0.1)

    if slot in DUMMY_SLOTS:
        # clock on the samplers' vss rail
        cut("Via1", x0 + pins["clk"].x, pins["vss"].y - height)
        continue

    k = slot - 1
    label("Metal2", f"ck{k}", x0 + pins["clk"].x, pins["clk"].y - height)
    label("Metal2", f"t{k}", x0 + pins["q"].x, pins["q"].y - height)

# vdd: the samplers' top rail joined to the line's lower rail
box("Metal1", 0, -0.3, SLOTS * line.PITCH, line.VDD_RAIL[0] + 0.1)

# vss: the samplers' bottom rail run out to a strap up to the line's top rail
y_vss = pins["vss"].y - height
box("Metal1", SLOTS * line.PITCH - 0.5, y_vss - 0.4, STRAP_X[1] + 0.3, y_vss + 0.4)
box("Metal2", STRAP_X[0], y_vss - 0.4, STRAP_X[1], line.VSS_Y + 0.4)
box("Metal1", line.X_RIGHT - 0.5, line.VSS_RAIL[0], STRAP_X[1] + 0.3, line.VSS_RAIL[1])
for y in (y_vss, line.VSS_Y):
    for x in (STRAP_X[0] + 0.25, STRAP_X[1] - 0.25):
        cut("Via1", x, y)

# inner sampler rails: vss ones onto the vss strap, vdd ones onto a strap of
# their own up to the joined top rails
y_vdd = [(low + high) / 2 - height for net, low, high in sampler.RAILS if net == "vdd"]
box("Metal2", VDD_STRAP_X[0], min(y_vdd) - 0.2, VDD_STRAP_X[1], 0.1)
box("Metal1", SLOTS * line.PITCH - 0.5, -0.3, VDD_STRAP_X[1] + 0.3, line.VDD_RAIL[0] + 0.1)
for x in (VDD_STRAP_X[0] + 0.25, VDD_STRAP_X[1] - 0.25):
    cut("Via1", x, -0.1)
for net, low, high in sampler.RAILS:
    y0, y1 = low - height, high - height
    strap = STRAP_X if net == "vss" else VDD_STRAP_X
    box("Metal1", SLOTS * line.PITCH - 0.5, y0, strap[1] + 0.3, y1)
    for x in (strap[0] + 0.25, strap[1] - 0.25):
        cut("Via1", x, (y0 + y1) / 2)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)

png = globals().get("png")
if png:
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1800, 360)
