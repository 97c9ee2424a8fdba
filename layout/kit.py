import atexit
import os
import shutil
import sys
import tempfile
from typing import NamedTuple

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

# The kit's PCell library writes its preprocessed modules into the temporary folder under
# fixed names and deletes them, so layouts drawn at once need a folder each.
tempfile.tempdir = tempfile.mkdtemp(prefix="preamp_layout_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LIBRARY = "SG13_dev"
DBU = 0.001

# gds layer numbers
LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "nSD": 7,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "MIM": 36,
    "Via3": 49,
    "Metal4": 50,
    "Via4": 66,
    "Metal5": 67,
    "TopVia1": 125,
    "TopMetal1": 126,
    "Vmim": 129,
    "TopVia2": 133,
    "TopMetal2": 134,
}
PURPOSES = {"drawing": 0, "pin": 2, "label": 25}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


# rule values (um)
ACTIV_SPACE = 0.21
POLY_WIDTH = 0.13
POLY_SPACE = 0.18
POLY_ENDCAP = 0.18
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ARRAY_SPACE = 0.20
CONT_ENCLOSURE = 0.07
CONT_POLY_ACTIV_SPACE = 0.14
NWELL_WIDTH = 0.62
NWELL_SPACE = 0.62
NWELL_ACTIV_ENCLOSURE = 0.31
NWELL_NACTIV_SPACE = 0.31
NTAP_WIDTH = 1.0
LATCHUP_TAP_DISTANCE = 20.0
PSD_ACTIV_ENCLOSURE = 0.18


# diffusion beyond each gate edge in the kit's nmos and pmos PCells
SD_LENGTH = 0.34
MIM_SPACE = 0.6
MIM_BOTTOM_ENCLOSURE = 0.6


# width, space, space beside a wide wire and the width that makes a wire wide
METAL_RULES = {
    "Metal1": (0.16, 0.18, 0.22, 0.30),
    "Metal2": (0.20, 0.21, 0.24, 0.39),
    "Metal3": (0.20, 0.21, 0.24, 0.39),
    "Metal4": (0.20, 0.21, 0.24, 0.39),
    "Metal5": (0.20, 0.21, 0.24, 0.39),
    "TopMetal1": (1.64, 1.64, 1.64, 1.64),
    "TopMetal2": (2.00, 2.00, 5.00, 5.00),
}


# cut between each metal and the next: name, size, space in arrays, enclosure below and above
VIA_RULES = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}
GRID = 0.005


class Pin(NamedTuple):
    net: str
    layer: str
    box: db.DBox


class Mos(NamedTuple):
    instance: db.Instance
    active: db.DBox
    sd: list
    gates: list
    gate: db.DBox


def micron(value):
    """PCell parameter string of a length in um, free of float noise."""
    return f"{snap(value, DBU):g}u"


def snap(value, grid=GRID):
    """Round a coordinate to the manufacturing grid."""
    return round(round(value / grid) * grid, 6)


def box(x1, y1, x2, y2):
    """Make a DBox from two corners in any order, snapped to the grid."""
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def new_layout():
    """Make an empty layout in the kit's database unit."""
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, name, purpose="drawing"):
    """Layer index of a kit layer by name and purpose (drawing, pin, label)."""
    return layout.layer(LAYERS[name], PURPOSES[purpose])


def rect(cell, name, area, purpose="drawing"):
    """Draw a rectangle (DBox or x1, y1, x2, y2) on a kit layer and return it as a DBox."""
    if not isinstance(area, db.DBox):
        area = box(*area)
    cell.shapes(layer(cell.layout(), name, purpose)).insert(area)
    return area


def path(cell, name, points, width):
    """Draw a Manhattan wire through points with square ends that cover each corner."""
    for start, end in zip(points, points[1:]):
        (x1, y1), (x2, y2) = start, end
        half = width / 2
        rect(cell, name, box(x1 - half, y1 - half, x2 + half, y2 + half))


_VARIANTS = {}


def _static_variant(layout, name, params):
    """Static copy of a kit PCell variant with its text shapes removed, one per layout and parameters."""
    # the layout is held beside its cache, so its id can't be reused while the cache lives
    cache = _VARIANTS.setdefault(id(layout), (layout, {}))[1]
    key = (name, tuple(sorted((k, str(v)) for k, v in params.items())))
    if key in cache:
        return cache[key]
    proxy = layout.create_cell(name, LIBRARY, dict(params))
    if proxy is None:
        raise ValueError(f"{LIBRARY} has no PCell {name}")
    static = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    # texts inside a device cell would name nets in extraction (ntap1 writes 'well')
    for layer_index in layout.layer_indexes():
        texts = [shape for shape in static.shapes(layer_index).each() if shape.is_text()]
        for shape in texts:
            static.shapes(layer_index).erase(shape)
    layout.delete_cell(proxy.cell_index())
    static.name = "_".join([name] + [str(value).replace(".", "p") for _, value in sorted(params.items())])
    cache[key] = static
    return static


def transform(x=0.0, y=0.0, rotation=0, mirror=False):
    """Placement of a child: mirror about the y axis first, then rotate by degrees, then move."""
    if mirror:
        return db.DCplxTrans(1.0, rotation + 180, True, x, y)
    return db.DCplxTrans(1.0, rotation, False, x, y)


def place(cell, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
    """Place a kit PCell (parameters as strings, '2u') with its own origin at x, y."""
    child = _static_variant(cell.layout(), name, params)
    return cell.insert(db.DCellInstArray(child.cell_index(), transform(x, y, rotation, mirror)))


def place_cell(cell, child, x=0.0, y=0.0, rotation=0, mirror=False):
    """Place a cell of the same layout with its origin at x, y."""
    return cell.insert(db.DCellInstArray(child.cell_index(), transform(x, y, rotation, mirror)))


def shapes(instance, name, purpose="drawing"):
    """Boxes of one layer of a placed child, in the parent's coordinates, without repeats."""
    layout = instance.cell.layout()
    child = instance.cell
    found = []
    iterator = child.begin_shapes_rec(layer(layout, name, purpose))
    while not iterator.at_end():
        shape = iterator.shape()
        if not shape.is_text():
            item = shape.dbbox().transformed(instance.dcplx_trans * iterator.dtrans())
            if item not in found:
                found.append(item)
        iterator.next()
    return found


def bounds(instance, name=None):
    """Bounding box of a placed child, or of one of its layers."""
    if name is None:
        return instance.dbbox()
    result = db.DBox()
    for item in shapes(instance, name):
        result += item
    return result


def mos_terminals(instance):
    """Source/drain stripes (Metal1, left to right), gate fingers (GatPoly) and Activ of a placed MOS."""
    active = max(shapes(instance, "Activ"), key=lambda item: item.area())
    stripes = sorted(shapes(instance, "Metal1"), key=lambda item: item.center().x)
    fingers = sorted(shapes(instance, "GatPoly"), key=lambda item: item.center().x)
    return active, stripes, fingers


def contact_row(cell, area, base):
    """Fill a box on GatPoly or Activ with contacts and Metal1; return the Metal1 box."""
    pitch = CONT_SIZE + CONT_SPACE
    count_x = max(1, int((area.width() - 2 * CONT_ENCLOSURE + CONT_SPACE) / pitch + 1e-9))
    count_y = max(1, int((area.height() - 2 * CONT_ENCLOSURE + CONT_SPACE) / pitch + 1e-9))
    span_x = count_x * pitch - CONT_SPACE
    span_y = count_y * pitch - CONT_SPACE
    x0 = snap(area.center().x - span_x / 2)
    y0 = snap(area.center().y - span_y / 2)
    rect(cell, base, area)
    for i in range(count_x):
        for j in range(count_y):
            x = x0 + i * pitch
            y = y0 + j * pitch
            rect(cell, "Cont", box(x, y, x + CONT_SIZE, y + CONT_SIZE))
    metal = box(x0 - 0.05, y0 - 0.05, x0 + span_x + 0.05, y0 + span_y + 0.05)
    return rect(cell, "Metal1", metal)


def gate_contact(cell, active, fingers, side="top", narrow=False):
    """Join every gate finger beyond Activ with a poly bar and contact it; return the Metal1 bar.

    narrow keeps the bar to one contact at the middle, for a device whose stripes pass beside it.
    """
    height = CONT_SIZE + 2 * CONT_ENCLOSURE
    left = min(item.left for item in fingers)
    right = max(item.right for item in fingers)
    if narrow or right - left < CONT_SIZE + 2 * 0.05 + 2 * CONT_ENCLOSURE:
        middle = (left + right) / 2
        half = CONT_SIZE / 2 + CONT_ENCLOSURE if narrow else 0.2
        left, right = middle - half, middle + half
    if side == "top":
        y1 = max(active.top + CONT_POLY_ACTIV_SPACE + 0.04, max(item.top for item in fingers))
        bar = box(left, y1, right, y1 + height)
        for finger in fingers:
            rect(cell, "GatPoly", box(finger.left, finger.top - 0.01, finger.right, bar.bottom + 0.01))
    else:
        y2 = min(active.bottom - CONT_POLY_ACTIV_SPACE - 0.04, min(item.bottom for item in fingers))
        bar = box(left, y2 - height, right, y2)
        for finger in fingers:
            rect(cell, "GatPoly", box(finger.left, bar.top - 0.01, finger.right, finger.bottom + 0.01))
    return contact_row(cell, bar, "GatPoly")


def place_mos(cell, kind, w, l, ng=1, x=0.0, y=0.0, gate="top", mirror=False, rotation=0, narrow=False):
    """Place an nmos or pmos (w is the total width, as in SPICE) with its Activ's lower left at x, y.

    gate is 'top', 'bottom', 'both' or None for where the poly bar and contact go.
    """
    params = {"w": micron(w), "l": micron(l), "ng": str(ng)}
    instance = place(cell, kind, params, 0, 0, rotation, mirror)
    active, _, _ = mos_terminals(instance)
    instance.dcplx_trans = db.DCplxTrans(x - active.left, y - active.bottom) * instance.dcplx_trans
    active, stripes, fingers = mos_terminals(instance)
    contacts = []
    for side in {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"], None: []}[gate]:
        contacts.append(gate_contact(cell, active, fingers, side, narrow))
    return Mos(instance, active, stripes, fingers, contacts[0] if contacts else None)


def via_stack(cell, bottom, top, area):
    """Join two metals over a box with via arrays and a landing on every metal between; return the box."""
    if not isinstance(area, db.DBox):
        area = box(*area)
    low, high = METALS.index(bottom), METALS.index(top)
    if low > high:
        low, high = high, low
    for level in range(low, high + 1):
        width = METAL_RULES[METALS[level]][0]
        grown = area
        if grown.width() < width or grown.height() < width:
            grown = box(area.center().x - max(width, area.width()) / 2, area.center().y - max(width, area.height()) / 2,
                        area.center().x + max(width, area.width()) / 2, area.center().y + max(width, area.height()) / 2)
        rect(cell, METALS[level], grown)
    for level in range(low, high):
        cut, size, space, below, above = VIA_RULES[METALS[level]]
        margin = max(below, above)
        pitch = size + space
        count_x = max(1, int((area.width() - 2 * margin + space) / pitch + 1e-9))
        count_y = max(1, int((area.height() - 2 * margin + space) / pitch + 1e-9))
        span_x = count_x * pitch - space
        span_y = count_y * pitch - space
        x0 = snap(area.center().x - span_x / 2)
        y0 = snap(area.center().y - span_y / 2)
        for i in range(count_x):
            for j in range(count_y):
                rect(cell, cut, box(x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size))
        need = box(x0 - margin, y0 - margin, x0 + span_x + margin, y0 + span_y + margin)
        for metal in (METALS[level], METALS[level + 1]):
            if not area.contains(need.p1) or not area.contains(need.p2):
                rect(cell, metal, need)
    return area


def via_pad(cell, bottom, top, x, y):
    """Smallest via stack centred on x, y; return the box of its top metal."""
    low, high = sorted((METALS.index(bottom), METALS.index(top)))
    half = 0.0
    for level in range(low, high):
        _, size, _, below, above = VIA_RULES[METALS[level]]
        half = max(half, size / 2 + max(below, above))
    for level in range(low, high + 1):
        half = max(half, METAL_RULES[METALS[level]][0] / 2)
    # a lone pad of the lower metals must still meet their minimum area (0.144 um2)
    if METALS[low] != "TopMetal1":
        half = max(half, 0.19)
    return via_stack(cell, bottom, top, box(x - half, y - half, x + half, y + half))


def tap(cell, kind, x, y, w=NTAP_WIDTH, l=NTAP_WIDTH):
    """Place an ntap1 or ptap1 with its Activ's lower left at x, y; return its Metal1 box."""
    instance = place(cell, kind, {"w": micron(w), "l": micron(l)}, x, y)
    return max(shapes(instance, "Metal1"), key=lambda item: item.area())


def label(cell, net, name, area):
    """Mark a pin: a pin shape over the box and a text at its centre, on the given metal."""
    if not isinstance(area, db.DBox):
        area = box(*area)
    rect(cell, name, area, "pin")
    text = db.DText(net, db.DTrans(area.center().x, area.center().y))
    cell.shapes(layer(cell.layout(), name, "label")).insert(text)


def label_pins(cell, pins):
    """Label every Pin of a list on its own metal."""
    for pin in pins:
        label(cell, pin.net, pin.layer, pin.box)


def move_pins(pins, x=0.0, y=0.0, rotation=0, mirror=False):
    """Pins of a child, seen from a parent that placed it with the same arguments as place_cell."""
    placement = transform(x, y, rotation, mirror)
    return [Pin(pin.net, pin.layer, pin.box.transformed(placement)) for pin in pins]


# wires and cuts (um)
ROW_TRACK = 0.5
CUT_SIZE = 0.29
PAD_SIZE = 0.4


def hline(cell, layer, y, x1, x2, width=ROW_TRACK):
    """Horizontal wire centred on y."""
    return rect(cell, layer, box(x1, y - width / 2, x2, y + width / 2))


def vline(cell, layer, x, y1, y2, width=ROW_TRACK):
    """Vertical wire centred on x."""
    return rect(cell, layer, box(x - width / 2, y1, x + width / 2, y2))


def cut(cell, bottom, top, x, y, size=CUT_SIZE):
    """Via stack of one cut on each level, centred on x, y."""
    return via_stack(cell, bottom, top, box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def stretch(cell, layer, wire, x):
    """Redraw a horizontal wire long enough to reach x and return the point there on its centre line."""
    rect(cell, layer, box(min(wire.left, x), wire.bottom, max(wire.right, x), wire.top))
    return x, wire.center().y


def label_once(cell, pins):
    """Label the first pin of each net, for a cell checked on its own."""
    seen = set()
    for pin in pins:
        if pin.net not in seen:
            seen.add(pin.net)
            label(cell, pin.net, pin.layer, pin.box)


def stripe_to_track(cell, stripe, y, top="Metal2"):
    """Run a Metal1 stripe up or down to a track at y and drop a via onto the track."""
    x = stripe.center().x
    if y > stripe.top:
        rect(cell, "Metal1", box(stripe.left, stripe.bottom, stripe.right, y + CUT_SIZE / 2))
    else:
        rect(cell, "Metal1", box(stripe.left, y - CUT_SIZE / 2, stripe.right, stripe.top))
    cut(cell, "Metal1", top, x, y)


def write_cell(draw, name):
    """Write build/gds/NAME.gds holding the labelled cell that draw makes, alone."""
    layout = new_layout()
    draw(layout, labelled=True)
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{name}.gds")
