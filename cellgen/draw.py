# ----------------------------------------------------------------------------
# draw.py  cell layout through klayout.db
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field

import klayout.db as kdb

from cellgen.grid import rail_box
from cellgen.netlist import NetlistError, SUPPLIES
from cellgen.shapes import Box, contact_stack

# A cell with no devices is a fill of N sites when its name ends in _fill_N,
# and the tap when it ends in _tap.
FILL_NAME = re.compile(r"_fill_([1-9][0-9]*)$")
TAP_NAME  = re.compile(r"_tap$")


@dataclass
class Drawing:
    name:    str
    width:   int
    kind:    str  = "CORE"
    metal:   dict = field(default_factory=dict)
    metal2:  dict = field(default_factory=dict)
    layers:  dict = field(default_factory=dict)


def add(drawing, layer, box):
    drawing.layers.setdefault(layer, []).append(box)


def add_metal(drawing, net, box):
    drawing.metal.setdefault(net, []).append(box)


# ---------------------------------------------------------------- common
def frame(drawing, template):
    t, w = template, drawing.width
    add(drawing, "ThickGateOx", Box(-t.side_tgo, t.tgo_bottom, w + t.side_tgo, t.tgo_top))
    add(drawing, "NWell", Box(-t.side_nwell, t.well_edge, w + t.side_nwell, t.nwell_top))
    add(drawing, "pSD", Box(-t.side_psd, t.psd_band_bottom, w + t.side_psd, t.psd_top))
    for net in ("VSS", "VDD"):
        add_metal(drawing, net, rail_box(t, w, net))


def psd_body(drawing, template):
    t, w = template, drawing.width
    add(drawing, "pSD", Box(-t.side_psd, t.psd_edge, w + t.side_psd, t.psd_top))


def logic_cell(name, shapes, routing, template):
    t = template
    drawing = Drawing(name=name, width=shapes.width)
    frame(drawing, t)
    psd_body(drawing, t)

    for box in shapes.activ:
        add(drawing, "Activ", box)
    for strip in shapes.strips:
        for contact in strip.contacts:
            add(drawing, "Cont", contact)
        add_metal(drawing, strip.net, strip.box)

    # ------------------------------------------------------------ gates
    half_cont = t.contact // 2
    for _, box in routing.poly:
        add(drawing, "GatPoly", box)
    for _, x, y in routing.pads:
        add(drawing, "Cont", Box(x - half_cont, y - half_cont, x + half_cont, y + half_cont))

    # ------------------------------------------------------------ wiring
    for net, box in routing.wires:
        add_metal(drawing, net, box)
    for net, box in routing.metal2:
        drawing.metal2.setdefault(net, []).append(box)
    for _, box in routing.vias:
        add(drawing, "Via1", box)
    return drawing


def bare_cell(name, template):
    fill = FILL_NAME.search(name)
    if fill:
        return fill_cell(name, template, int(fill.group(1)))
    if TAP_NAME.search(name):
        return tap_cell(name, template)
    raise NetlistError(f"{name} has no devices, and only a name ending in _fill_N or _tap "
                       f"says what to draw")


def fill_cell(name, template, sites):
    drawing = Drawing(name=name, width=sites * template.site, kind="CORE SPACER")
    frame(drawing, template)
    psd_body(drawing, template)
    return drawing


def tap_cell(name, template):
    t = template
    width = t.tap_width
    drawing = Drawing(name=name, width=width, kind="CORE WELLTAP")
    frame(drawing, t)
    inset = t.tie_inset - t.psd_over_tie
    left, right = t.tie_inset, width - t.tie_inset
    centre = width // 2

    # ------------------------------------------------------------ substrate tie
    y0, y1 = t.n_diff_bottom, t.n_diff_top
    add(drawing, "Activ", Box(left, y0, right, y1))
    add(drawing, "pSD", Box(inset, y0 - t.psd_over_tie, width - inset, y1 + t.psd_over_tie))
    tie_column(drawing, t, "VSS", centre, y0, y1, 0)

    # ------------------------------------------------------------ NWell tie
    y0, y1 = t.p_diff_bottom, t.nwell_tie_top
    add(drawing, "Activ", Box(left, y0, right, y1))
    tie_column(drawing, t, "VDD", centre, y0, y1, t.height)
    return drawing


def tie_column(drawing, t, net, x, y0, y1, rail):
    contacts = contact_stack(t, x, y0, y1)
    for contact in contacts:
        add(drawing, "Cont", contact)
    top = contacts[-1].y1 + t.contact_endcap
    bottom = contacts[0].y0 - t.contact_endcap
    add_metal(drawing, net, Box(x - t.wire // 2, min(bottom, rail), x + t.wire // 2, max(top, rail)))


# ---------------------------------------------------------------- output
def write_gds(drawing, rules, template, ports, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(drawing.name)

    def layer(name, purpose="drawing"):
        number, datatype = rules.layer(name, purpose)
        return layout.layer(number, datatype)

    for name in sorted(drawing.layers):
        region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in drawing.layers[name]]).merged()
        cell.shapes(layer(name)).insert(region)
    metal = layer("Metal1")
    pin   = layer("Metal1", "pin")
    text  = layer("Metal1", "text")
    for net in sorted(drawing.metal):
        region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in drawing.metal[net]]).merged()
        cell.shapes(metal).insert(region)
        if net in ports:
            cell.shapes(pin).insert(region)
            anchor = label_point(drawing, net)
            cell.shapes(text).insert(kdb.Text(net, kdb.Trans(anchor[0], anchor[1])))
    metal2 = layer("Metal2")
    for net in sorted(drawing.metal2):
        region = kdb.Region([kdb.Box(b.x0, b.y0, b.x1, b.y1) for b in drawing.metal2[net]]).merged()
        cell.shapes(metal2).insert(region)
    boundary = layer("prBoundary", "boundary")
    cell.shapes(boundary).insert(kdb.Box(0, 0, drawing.width, template.height))
    options = kdb.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def label_point(drawing, net):
    if net in SUPPLIES:
        boxes = drawing.metal[net]
        rail = boxes[0]
        return ((rail.x0 + rail.x1) // 2, (rail.y0 + rail.y1) // 2)
    box = sorted(drawing.metal[net], key=lambda b: (b.x0, b.y0))[0]
    return ((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
