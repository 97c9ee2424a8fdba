import atexit
import os
import shutil
import sys
import tempfile
from collections import defaultdict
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


# schematic sizes (um): w of one instance and l, with ng where a device has fingers, resistors with their bends
PERIPHERY_SIZES = {
    # error_amp
    "ea_unit_p": (1, 20),       # xref0-9, xtail0-4, xbiasp
    "ea_unit_n": (1, 20),       # xsinka0-3, xsinkb0-3, xstackb, xcpsink
    "ea_stack": (1, 40),        # xstackc0-3
    "ea_cascode_n": (2, 10),    # xcasna, xcasnb
    "ea_mirror": (1, 10),       # xmira, xmirb, xcpdiode
    "ea_cascode_p": (4, 4),     # xcaspa, xcaspb
    "ea_input": (10, 2),        # xin, xinref
    "ea_integrator": (57.5, 57.5),  # xint_p, xint_n in preamp_open
    # bias_gen
    "bias_unit": (2, 8),        # xdiode1-4, xmirror1-40, xsink1-8
    "bias_cascode_in": (4, 4, 4),   # xcascin: w, l, ng
    "bias_cascode_mirror": (40, 4, 40),  # xcascmirror: w, l, ng
    "bias_cascode": (1, 4),     # xcasc1-8
    "bias_servo_bias": (1, 10),  # xsvdiode, xsvtail
    "bias_servo_pair": (2, 2),  # xsvin, xsvref
    "bias_servo_load": (1, 4),  # xsvload1-2
    "bias_decouple": (26, 26),
    "bias_servo_cap": (51.6, 51.6),
    # pr_bias
    "pr_in": (15, 1, 50),           # xin
    "pr_source": (1.5, 1, 5),       # xsrcn, xsrcp, xsrci
    "pr_replica": (2.4, 3, 8),      # xrepn1-2, xrepp1-2
    "pr_input": (3.6, 10, 24),      # xrepi1-2
    "pr_sink": (1, 10),             # xdiodei, xsinki
    # vref_div
    "div_segment": (0.5, 62, 0),    # xupper1-8, xlower1-8: w, l, bends
    "div_filter": (52, 52),
    # por
    "por_hold": (0.3, 1),           # xhold
    "por_input_p": (0.5, 2),        # xinputp1-2
    "por_input_n": (1, 0.13),       # xinputn1-2
    "por_buffer_p1": (0.5, 1),
    "por_buffer_p2": (1, 1),
    "por_buffer_n": (0.3, 0.13),    # xbuffern1-2
    "por_segment": (0.5, 136, 9),   # xtiming1-13: w, l, bends
    "por_timing_cap": (93, 93),
    "por_slow_cap": (10, 10),       # xslowrst, xslowrstb
}

# resistor strings (um)
STRING_PITCH = 2.0
STRING_LEVEL_PITCH = 0.7

# routing grid (um)
BLOCK_TRACK_WIDTH = 0.3
BLOCK_TRACK_PITCH = 0.6
BLOCK_STRAP_WIDTH = 0.2
BLOCK_COLUMN_PITCH = 0.7
BLOCK_TAP_HEIGHT = 1.0
BLOCK_TAP_GAP = 0.8
BLOCK_DEVICE_GAP = 0.6
BLOCK_GROUP_GAP = 2.0
BLOCK_TAP_MARGIN = 1.0
BLOCK_CHANNEL_MARGIN = 0.5
BLOCK_PIN_LENGTH = 1.0
BLOCK_SHORT_GATE = 0.5


class RowDevice(NamedTuple):
    kind: str
    w: float          # finger width
    l: float
    stripes: tuple    # net of each source/drain stripe, left to right
    gate: str
    dummies: bool = False   # end fingers are dummies tied to their outer stripes


class RowGroup(NamedTuple):
    tap: str          # net of the tap strip under the devices
    devices: list
    well: bool = False


def finger_size(size):
    """Finger width and length of a multi-finger schematic device."""
    w, l, ng = PERIPHERY_SIZES[size]
    return round(w / ng, 4), l


def unit_row(kind, w, l, nets, gate, tie):
    """One chain of fingers that share a gate, a dummy at each end tied to tie."""
    stripes = [tie, tie]
    for net in nets:
        stripes += [net, tie]
    stripes.append(tie)
    return RowDevice(kind, w, l, tuple(stripes), gate, True)


class DeviceRows:
    """Rows of PCells over tap strips, each row wired up to the tracks of the channel above it."""

    def __init__(self, cell, x=0.0, y=0.0):
        self.cell = cell
        self.x0 = x
        self.y = y
        self.right = x
        self.tracks = defaultdict(list)   # net: [y, x1, x2] on Metal3

    def row(self, groups, extra=(), internal=()):
        cell = self.cell
        y_tap = self.y
        y_device = y_tap + BLOCK_TAP_HEIGHT + BLOCK_TAP_GAP
        terminals = []
        top = y_device
        x = self.x0
        for group in groups:
            x_group = x
            x += BLOCK_TAP_MARGIN
            heights = []
            for device in group.devices:
                ng = len(device.stripes) - 1
                mos = place_mos(cell, device.kind, round(device.w * ng, 4), device.l, ng, x, y_device, gate=None)
                fingers = mos.gates
                real = fingers[1:-1] if device.dummies else fingers
                # narrow fingers have contact pads beyond the channel, so bars keep clear of all Activ
                active = bounds(mos.instance, "Activ")
                if device.l < BLOCK_SHORT_GATE:
                    bar = self.side_gate(active, real)
                else:
                    bar = gate_contact(cell, active, real, "top")
                top = max(top, bar.top)
                heights.append(mos.active.top)
                # keep pads clear of the gate bar on narrow fingers
                pads = [min(stripe.center().y, bar.bottom - 0.18 - 0.2) for stripe in mos.sd]
                if device.dummies:
                    for finger, pair, inner in ((fingers[0], mos.sd[:2], 1), (fingers[-1], mos.sd[-2:], ng - 1)):
                        tie = gate_contact(cell, active, [finger], "bottom")
                        rect(cell, "Metal1", (pair[0].left, tie.bottom, pair[1].right, tie.top))
                        for stripe in pair:
                            rect(cell, "Metal1", (stripe.left, tie.bottom, stripe.right, stripe.bottom + 0.05))
                        # fill up to the pad of the inner stripe, which leaves no notch
                        middle = mos.sd[inner].center().x
                        rect(cell, "Metal1", (middle - 0.19, tie.bottom, middle + 0.19, max(pads[inner], tie.top)))
                skip = (0, ng) if device.dummies else ()
                for index, (stripe, net) in enumerate(zip(mos.sd, device.stripes)):
                    if net == group.tap:
                        rect(cell, "Metal1", (stripe.left, y_tap + BLOCK_TAP_HEIGHT / 2, stripe.right, stripe.bottom + 0.05))
                    elif net in internal:
                        # a bare stripe of a short finger is under the Metal1 minimum area
                        rect(cell, "Metal1", (stripe.left, min(stripe.bottom, stripe.top - 0.6), stripe.right, stripe.top))
                    elif index not in skip:
                        terminals.append((net, stripe.center().x, pads[index]))
                if device.l < BLOCK_SHORT_GATE:
                    terminals.append((device.gate, bar.center().x, bar.center().y))
                    x = bar.right + BLOCK_DEVICE_GAP + 0.2
                else:
                    finger = real[len(real) // 2]
                    terminals.append((device.gate, finger.center().x, bar.center().y))
                    x = mos.active.right + BLOCK_DEVICE_GAP
            x_end = x - BLOCK_DEVICE_GAP + BLOCK_TAP_MARGIN
            strip = tap(cell, "ntap1" if group.well else "ptap1", x_group, y_tap, w=snap(x_end - x_group), l=BLOCK_TAP_HEIGHT)
            terminals.append((group.tap, x_group + 0.5, strip.center().y))
            if group.well:
                top = max(top, max(heights) + 0.31)
                rect(cell, "NWell", (x_group - 0.3, y_tap - 0.3, x_end + 0.3, max(heights) + 0.31))
                # one implant over the whole group, as the gaps between devices are under the pSD space
                rect(cell, "pSD", (x_group + BLOCK_TAP_MARGIN - 0.18, y_device - 0.3, x_end - BLOCK_TAP_MARGIN + 0.18, max(heights) + 0.3))
            x = x_end + BLOCK_GROUP_GAP
            self.right = max(self.right, x_end)

        nets = []
        for net, _, _ in terminals:
            if net not in nets:
                nets.append(net)
        nets += [net for net in extra if net not in nets]
        bottom = top + BLOCK_CHANNEL_MARGIN
        level = {net: snap(bottom + BLOCK_TRACK_PITCH / 2 + index * BLOCK_TRACK_PITCH) for index, net in enumerate(nets)}
        spans = {net: [] for net in nets}
        for net, x, y in terminals:
            via_pad(cell, "Metal1", "Metal2", x, y)
            rect(cell, "Metal2", (x - BLOCK_STRAP_WIDTH / 2, y, x + BLOCK_STRAP_WIDTH / 2, level[net]))
            via_pad(cell, "Metal2", "Metal3", x, level[net])
            spans[net].append(x)
        for net in nets:
            xs = spans[net] or [self.x0]
            self.tracks[net].append([level[net], min(xs), max(xs)])
        self.y = snap(bottom + len(nets) * BLOCK_TRACK_PITCH + BLOCK_CHANNEL_MARGIN)
        return level

    def side_gate(self, active, fingers):
        """Gate bar over short fingers, contacted beyond the last stripe where the pads leave room."""
        y = active.top + POLY_ENDCAP
        height = CONT_SIZE + 2 * CONT_ENCLOSURE
        for finger in fingers:
            rect(self.cell, "GatPoly", (finger.left, finger.top - 0.01, finger.right, y + 0.01))
        rect(self.cell, "GatPoly", (fingers[0].left, y, active.right + 0.3, y + height))
        return contact_row(self.cell, box(active.right + 0.3, y, active.right + 0.7, y + height), "GatPoly")

    def attach(self, net, x, y):
        """A Metal3 run at y from the net's column to x, where the caller lands its own via."""
        self.tracks[net].append([y, x, x])

    def stretch(self, net, x, y=None):
        """Lengthen the net's track nearest to y (or its last) to reach x."""
        tracks = self.tracks[net]
        track = min(tracks, key=lambda item: abs(item[0] - y)) if y is not None else tracks[-1]
        track[1] = min(track[1], x)
        track[2] = max(track[2], x)
        return track[0]

    def finish(self, pins, top=None):
        """Draw the tracks and the Metal2 columns left of the rows; pins end at the top edge."""
        cell = self.cell
        top = snap(max(self.y, top or self.y))
        wanted = [net for net in pins]
        wanted += [net for net, tracks in self.tracks.items() if len(tracks) > 1 and net not in wanted]
        columns = {}
        for index, net in enumerate(wanted):
            columns[net] = snap(self.x0 - 1.0 - index * BLOCK_COLUMN_PITCH)
        for net, tracks in self.tracks.items():
            for level, x1, x2 in tracks:
                if net in columns:
                    x1 = min(x1, columns[net])
                    via_pad(cell, "Metal2", "Metal3", columns[net], level)
                rect(cell, "Metal3", (x1 - BLOCK_TRACK_WIDTH / 2, level - BLOCK_TRACK_WIDTH / 2, x2 + BLOCK_TRACK_WIDTH / 2, level + BLOCK_TRACK_WIDTH / 2))
        result = []
        for net, x in columns.items():
            levels = [level for level, _, _ in self.tracks.get(net, [])]
            low = min(levels) if levels else top - BLOCK_PIN_LENGTH
            high = top if net in pins else max(levels)
            rect(cell, "Metal2", (x - BLOCK_TRACK_WIDTH / 2, low - BLOCK_TRACK_WIDTH / 2, x + BLOCK_TRACK_WIDTH / 2, high))
            if net in pins:
                result.append(Pin(net, "Metal2", box(x - BLOCK_TRACK_WIDTH / 2, top - BLOCK_PIN_LENGTH, x + BLOCK_TRACK_WIDTH / 2, top)))
        return result


def place_mim(cell, side, x, y, length=None):
    """A cap_cmim with the lower left of its MIM at x, y; returns the top and bottom plates."""
    instance = place(cell, "cmim", {"w": f"{side}u", "l": f"{length or side}u"}, x, y)
    return bounds(instance, "TopMetal1"), bounds(instance, "Metal5")


def mim_top_tab(cell, plate, x_to, y, metal="Metal3"):
    """Run the top plate out on TopMetal1 to a via stack down to metal at x_to, y (left of the cap)."""
    landing = box(x_to - 0.85, y - 0.85, x_to + 0.85, y + 0.85)
    rect(cell, "TopMetal1", (landing.left, y - 0.85, plate.left + 2.0, y + 0.85))
    via_stack(cell, metal, "TopMetal1", landing)
    return landing


def cap_tabs(cell, rows, side, x, y, top_net, bottom_net):
    """A cap_cmim at x, y joined on its left to the nearest tracks of its two nets."""
    plate, bottom = place_mim(cell, side, x, y)
    x_land = snap(x - 2.5)
    reach = [level for level, _, _ in rows.tracks[top_net] if plate.bottom + 1.0 <= level <= plate.top - 1.0]
    level = min(reach, key=lambda item: abs(item - plate.center().y))
    mim_top_tab(cell, plate, x_land, level)
    rows.stretch(top_net, x_land, level)
    reach = [item for item, _, _ in rows.tracks[bottom_net] if bottom.bottom + 0.5 <= item <= bottom.top - 0.5 and abs(item - level) > 1.5]
    low = min(reach, key=lambda item: abs(item - plate.center().y))
    pad = via_pad(cell, "Metal3", "Metal5", x_land, low)
    rect(cell, "Metal5", (pad.left, low - 0.5, bottom.left + 0.5, low + 0.5))
    rows.stretch(bottom_net, x_land, low)
    return plate, bottom


def draw_error_amp(layout, name="error_amp_int", labelled=False):
    cell = layout.create_cell(name)
    wp, lp = PERIPHERY_SIZES["ea_unit_p"]
    wn, ln = PERIPHERY_SIZES["ea_unit_n"]
    ws, ls = PERIPHERY_SIZES["ea_stack"]
    wc, lc = PERIPHERY_SIZES["ea_cascode_n"]
    wm, lm = PERIPHERY_SIZES["ea_mirror"]
    wq, lq = PERIPHERY_SIZES["ea_cascode_p"]
    wi, li = PERIPHERY_SIZES["ea_input"]
    rows = DeviceRows(cell)

    # nmos: folding sinks in common centroid, then the bias stack and cascodes
    rows.row([RowGroup("VSS", [unit_row("nmos", wn, ln, ["fold_a", "fold_b", "fold_b", "fold_a"], "vbn", "VSS")])])
    rows.row([RowGroup("VSS", [
        RowDevice("nmos", wn, ln, ("vcp", "vcp", "VSS", "vbn", "vbn"), "vbn", True),
        RowDevice("nmos", wc, lc, ("fold_a", "mirror"), "vcn"),
        RowDevice("nmos", wc, lc, ("fold_b", "NW"), "vcn"),
    ])])
    rows.row([RowGroup("VSS", [RowDevice("nmos", ws, ls, ("vcn", "stack1", "stack2", "stack3", "vbn"), "vcn")])])

    # pmos on vddh: reference, tail and stack bias units on one gate line
    rows.row([RowGroup("VDDH", [unit_row("pmos", wp, lp, ["IB", "tail", "tail", "IB"], "IB", "VDDH")], True)])
    rows.row([RowGroup("VDDH", [RowDevice("pmos", wp, lp, ("vcn", "vcn", "VDDH", "IB", "VDDH", "IB", "VDDH", "IB", "VDDH", "tail", "tail"), "IB", True)], True)])

    # cascoded mirror beside the input pair in its own well
    half = wi / 4
    pair = [RowDevice("pmos", half, li, ("tail", drain, "tail"), gate)
            for drain, gate in (("fold_a", "OUT"), ("fold_b", "VREF"), ("fold_b", "VREF"), ("fold_a", "OUT"))]
    dummy = RowDevice("pmos", half, li, ("tail", "tail"), "tail")
    level = rows.row([
        RowGroup("VDDH", [
            RowDevice("pmos", wm, lm, ("top_a", "VDDH", "top_b"), "mirror"),
            RowDevice("pmos", wm, lm, ("VDDH", "vcp"), "vcp"),
            RowDevice("pmos", wq, lq, ("top_a", "mirror"), "vcp"),
            RowDevice("pmos", wq, lq, ("top_b", "NW"), "vcp"),
        ], True),
        RowGroup("tail", [dummy] + pair + [dummy], True),
    ])

    # integrator beside the rows, bottom plate on vdd
    side = PERIPHERY_SIZES["ea_integrator"][0]
    x_cap = snap(rows.right + 6.0)
    top_edge = max(rows.y, side + 1.0)
    plate, bottom = place_mim(cell, side, x_cap, top_edge - side - 0.6)
    y_tab = level["NW"]
    landing = mim_top_tab(cell, plate, x_cap - 2.5, y_tab)
    rows.stretch("NW", landing.center().x, y_tab)
    rect(cell, "Metal5", (bottom.left + 2, bottom.top - 0.01, bottom.left + 12, top_edge))
    pins = rows.finish(["OUT", "VREF", "NW", "IB", "VDDH", "VSS"], top_edge)
    pins.append(Pin("VDD", "Metal5", box(bottom.left + 2, top_edge - BLOCK_PIN_LENGTH, bottom.left + 12, top_edge)))
    if labelled:
        label_pins(cell, pins)
    return cell, pins


def draw_bias(layout, name="bias_core", labelled=False):
    cell = layout.create_cell(name)
    wu, lu = PERIPHERY_SIZES["bias_unit"]
    wi, li = finger_size("bias_cascode_in")
    wm, lm = finger_size("bias_cascode_mirror")
    wc, lc = PERIPHERY_SIZES["bias_cascode"]
    wb, lb = PERIPHERY_SIZES["bias_servo_bias"]
    wp, lp = PERIPHERY_SIZES["bias_servo_pair"]
    wl, ll = PERIPHERY_SIZES["bias_servo_load"]
    rows = DeviceRows(cell)

    # tenfold mirror: input diodes in the two middle rows, sinks beside them
    outer = unit_row("nmos", wu, lu, ["mid"] * 6, "gate", "VSS")
    inner = unit_row("nmos", wu, lu, ["mid", "mid", "gate", "mid", "mid"], "gate", "VSS")
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain5", "VSS"), "gate"), outer,
                            RowDevice("nmos", wu, lu, ("VSS", "drain6"), "gate")])])
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain1", "VSS"), "gate"), inner,
                            RowDevice("nmos", wu, lu, ("VSS", "drain2"), "gate")])], extra=("IBIAS",))
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain3", "VSS"), "gate"), inner,
                            RowDevice("nmos", wu, lu, ("VSS", "drain4"), "gate")])])
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain7", "VSS"), "gate"), outer,
                            RowDevice("nmos", wu, lu, ("VSS", "drain8"), "gate")])])

    # cascodes on one ibias gate line, one finger per mirror unit
    half = unit_row("nmos", wm, lm, ["VBP"] * 10, "IBIAS", "mid")
    rows.row([RowGroup("VSS", [half, unit_row("nmos", wi, li, ["IBIAS", "IBIAS"], "IBIAS", "gate")])])
    rows.row([RowGroup("VSS", [half] + [RowDevice("nmos", wc, lc, (drain, out), "IBIAS")
                                     for drain, out in (("drain1", "IEA1"), ("drain2", "IEA2"),
                                                        ("drain3", "IPR"), ("drain4", "svbias"),
                                                        ("drain5", "IVGA"), ("drain6", "IENV"),
                                                        ("drain7", "ILP"), ("drain8", "ICMP"))]
                    + [RowDevice("nmos", wl, ll, ("svmirror", "VSS", "VBN"), "svmirror")])])

    # replica drain servo on vddh
    rows.row([
        RowGroup("VDDH", [RowDevice("pmos", wb, lb, ("svbias", "VDDH", "svtail"), "svbias")], True),
        RowGroup("svtail", [RowDevice("pmos", wp, lp, ("svmirror", "svtail"), "SENSE"),
                         RowDevice("pmos", wp, lp, ("svtail", "VBN"), "VREF")], True),
    ], extra=("IBIAS",))

    # decoupling caps on the right, servo cap below
    x_cap = snap(rows.right + 6.0)
    big = PERIPHERY_SIZES["bias_servo_cap"][0]
    small = PERIPHERY_SIZES["bias_decouple"][0]
    cap_tabs(cell, rows, small, x_cap, 1.0, "IBIAS", "VSS")
    cap_tabs(cell, rows, big, x_cap, small + 3.0, "VBN", "VSS")
    top_edge = small + big + 4.0
    pins = rows.finish(["IBIAS", "VBN", "VBP", "IEA1", "IEA2", "IPR", "IVGA", "IENV", "ILP", "ICMP", "VREF", "SENSE",
                        "VDDH", "VSS"], top_edge)
    if labelled:
        label_pins(cell, pins)
    return cell, pins


def draw_pr_bias(layout, name="pr_bias", labelled=False):
    cell = layout.create_cell(name)
    wi, li = finger_size("pr_in")
    ws, ls = finger_size("pr_source")
    wr, lr = finger_size("pr_replica")
    wq, lq = finger_size("pr_input")
    wk, lk = PERIPHERY_SIZES["pr_sink"]
    sources = PERIPHERY_SIZES["pr_source"][2]
    rows = DeviceRows(cell)

    # replica pairs on vbn and vbp, sink of the input side
    rows.row([RowGroup("vss", [
        unit_row("nmos", wr, lr, ["vprn"] * 4 + ["vbn"] * 4, "vprn", "midn"),
        unit_row("nmos", wr, lr, ["vprp"] * 4 + ["vbp"] * 4, "vprp", "midp"),
        RowDevice("nmos", wk, lk, ("sinki", "vss", "vpr"), "sinki"),
    ])])

    # ipr mirror, the two five-finger sources at its ends
    def source(net):
        return RowDevice("pmos", ws, ls, tuple([net, "vdd"] * ((sources + 1) // 2))[:sources + 1], "ipr")
    inputs = PERIPHERY_SIZES["pr_in"][2] // 2
    rows.row([RowGroup("vdd", [source("vprn"), unit_row("pmos", wi, li, ["ipr"] * inputs, "ipr", "vdd"),
                            source("vprp"), source("sinki")], True)])

    # input-side replica pair, folded into rows in the midi well
    fingers = PERIPHERY_SIZES["pr_input"][2]
    per_row = 8
    for _ in range(fingers // per_row):
        rows.row([RowGroup("midi", [unit_row("pmos", wq, lq, ["vref", "vpr"] * (per_row // 2), "vpr", "midi")], True)])

    pins = rows.finish(["vbn", "vbp", "vref", "vprn", "vprp", "vpr", "ipr", "vdd", "vss"])
    if labelled:
        label_pins(cell, pins)
    return cell, pins


def place_rhigh(cell, w, l, bends, x, y):
    """An rhigh segment at x, y; returns its two Metal1 contacts, left or lower first."""
    instance = place(cell, "rhigh", {"w": f"{w}u", "l": f"{l}u", "b": str(bends)}, x, y)
    return sorted(shapes(instance, "Metal1"), key=lambda item: (item.center().x, item.center().y))


def join_contacts(cell, first, second, level=None):
    """Join two resistor contacts: a Metal1 bar, or Metal1 risers to a Metal2 run at level."""
    if level is None:
        rect(cell, "Metal1", (first.left, min(first.bottom, second.bottom), second.right, max(first.top, second.top)))
        return
    for contact in (first, second):
        x = contact.center().x
        rect(cell, "Metal1", (x - 0.15, contact.center().y, x + 0.15, level))
        via_pad(cell, "Metal1", "Metal2", x, level)
    rect(cell, "Metal2", (first.center().x, level - 0.15, second.center().x, level + 0.15))


def draw_vref_div(layout, name="vref_div", labelled=False):
    cell = layout.create_cell(name)
    w, l, bends = PERIPHERY_SIZES["div_segment"]
    order = "ULLU" * 4
    contacts = {}
    counts = {"U": 0, "L": 0}
    for index, half in enumerate(order):
        counts[half] += 1
        contacts[half, counts[half]] = place_rhigh(cell, w, l, bends, index * STRING_PITCH, 0)
    bottom = {key: pair[0] for key, pair in contacts.items()}
    top = {key: pair[1] for key, pair in contacts.items()}
    y_top = max(item.top for item in top.values()) + 0.8
    y_low = min(item.bottom for item in bottom.values()) - 0.8

    # each string turns at alternate ends; the common-centroid order puts every other turn
    # between neighbours, the rest jump over two segments of the other half
    for half in "UL":
        for k in range(1, 8):
            ends = top if k % 2 else bottom
            first, second = sorted((ends[half, k], ends[half, k + 1]), key=lambda item: item.left)
            neighbours = abs(first.left - second.left) < STRING_PITCH * 1.5
            join_contacts(cell, first, second, None if neighbours else (y_top if k % 2 else y_low))

    # vref joins the foot of the upper string and the head of the lower one
    y_vref = y_low - STRING_LEVEL_PITCH
    join_contacts(cell, bottom["L", 1], bottom["U", 8], y_vref)
    y_pins = y_vref - STRING_LEVEL_PITCH

    # filter cap beside the strings, bottom plate down to the substrate strip
    side = PERIPHERY_SIZES["div_filter"][0]
    x_cap = snap(len(order) * STRING_PITCH + 4.0)
    plate, plate_bottom = place_mim(cell, side, x_cap, 0)
    strip = tap(cell, "ptap1", -0.5, y_pins - 1.6, w=snap(plate_bottom.right + 0.5), l=BLOCK_TAP_HEIGHT)
    edge = strip.bottom - 0.2
    x_landing = snap(x_cap - 2.5)
    landing = mim_top_tab(cell, plate, x_landing, snap(side / 2), "Metal2")
    rect(cell, "Metal2", (bottom["U", 8].center().x, y_vref - 0.15, x_landing + 0.15, y_vref + 0.15))
    rect(cell, "Metal2", (x_landing - 0.15, y_vref - 0.15, x_landing + 0.15, landing.bottom + 0.1))
    x_ground = plate_bottom.left + 5.0
    via_stack(cell, "Metal1", "Metal5", box(x_ground - 1.0, strip.bottom, x_ground + 1.0, strip.top))
    rect(cell, "Metal5", (x_ground - 1.0, strip.bottom, x_ground + 1.0, plate_bottom.bottom + 0.1))

    # supplies and the tap on the bottom edge
    supply = bottom["U", 1]
    x = supply.center().x
    rect(cell, "Metal1", (x - 0.15, y_pins, x + 0.15, supply.center().y))
    via_pad(cell, "Metal1", "Metal2", x, y_pins)
    pins = [Pin("VDD", "Metal2", box(x - 0.15, edge, x + 0.15, y_pins))]
    ground = bottom["L", 8]
    x = ground.center().x
    rect(cell, "Metal1", (x - 0.15, strip.center().y, x + 0.15, ground.center().y))
    via_pad(cell, "Metal1", "Metal2", x, strip.center().y)
    pins.append(Pin("VSS", "Metal2", box(x - 0.15, edge, x + 0.15, strip.center().y)))
    x = snap((bottom["L", 1].right + bottom["L", 2].left) / 2)
    pins.append(Pin("VREF", "Metal2", box(x - 0.15, edge, x + 0.15, y_vref)))
    for pin in pins:
        rect(cell, "Metal2", pin.box)
    if labelled:
        label_pins(cell, pins)
    return cell, pins


def draw_por(layout, name="por", labelled=False):
    cell = layout.create_cell(name)
    rows = DeviceRows(cell)

    # inverter stack and buffers
    wn, ln = PERIPHERY_SIZES["por_input_n"]
    wb, lb = PERIPHERY_SIZES["por_buffer_n"]
    rows.row([RowGroup("VSS", [
        RowDevice("nmos", wn, ln, ("sharp", "lower", "VSS"), "timing"),
        RowDevice("nmos", wb, lb, ("RST", "VSS"), "sharp"),
        RowDevice("nmos", wb, lb, ("RSTB", "VSS"), "RST"),
    ])], internal=("lower",))
    wh, lh = PERIPHERY_SIZES["por_hold"]
    wi, li = PERIPHERY_SIZES["por_input_p"]
    w1, l1 = PERIPHERY_SIZES["por_buffer_p1"]
    w2, l2 = PERIPHERY_SIZES["por_buffer_p2"]
    rows.row([RowGroup("VDD", [
        RowDevice("pmos", wh, lh, ("timing", "VDD"), "VDDH"),
        RowDevice("pmos", wi, li, ("VDD", "upper", "sharp"), "timing"),
        RowDevice("pmos", w1, l1, ("RST", "VDD"), "sharp"),
        RowDevice("pmos", w2, l2, ("VDD", "RSTB"), "RST"),
    ], True)], internal=("upper",))

    # timing resistor on the right, one turn at each junction
    slow = PERIPHERY_SIZES["por_slow_cap"][0]
    side, length = PERIPHERY_SIZES["por_timing_cap"]
    # the kit allows 5625 um2 of MIM in one device, so the timing cap is two halves in parallel
    half = snap(side / 2)
    x_caps = 3.0
    x_string = snap(x_caps + 2 * half + 2.0 + 0.6 + 4.0)
    w, l, bends = PERIPHERY_SIZES["por_segment"]
    count = 13
    contacts = [place_rhigh(cell, w, l, bends, x_string, 1.0)]
    pitch = snap(contacts[0][1].right - contacts[0][0].left + 1.5)
    contacts += [place_rhigh(cell, w, l, bends, x_string + index * pitch, 1.0) for index in range(1, count)]
    string_top = cell.dbbox().top
    for left, right in zip(contacts, contacts[1:]):
        join_contacts(cell, left[1], right[0])
    head = contacts[0][0]
    x = head.center().x
    rect(cell, "Metal1", (x - 0.15, -0.5, x + 0.15, head.center().y))
    via_pad(cell, "Metal1", "Metal3", x, -0.5)
    rows.attach("timing", x, -0.5)
    strip = tap(cell, "ptap1", x_string - 0.5, -3.0, w=snap(count * pitch), l=BLOCK_TAP_HEIGHT)
    tail = contacts[-1][1]
    x = tail.center().x
    rect(cell, "Metal1", (x - 0.15, strip.center().y, x + 0.15, tail.center().y))
    x = snap(x_string)
    via_pad(cell, "Metal1", "Metal3", x, strip.center().y)
    rows.attach("VSS", x, strip.center().y)

    # edge caps stacked above the rows, the timing cap over them level with the top of the string
    x_land = snap(x_caps - 2.5)
    y_cap = snap(rows.y + 3.0)
    for net in ("RST", "RSTB"):
        plate, bottom = place_mim(cell, slow, x_caps, y_cap)
        level = snap(plate.center().y + 1.5)
        mim_top_tab(cell, plate, x_land, level)
        rows.attach(net, x_land, level)
        level = snap(plate.center().y - 2.0)
        pad = via_pad(cell, "Metal3", "Metal5", x_land, level)
        rect(cell, "Metal5", (pad.left, level - 0.5, bottom.left + 0.5, level + 0.5))
        rows.attach("VSS", x_land, level)
        y_cap = snap(bottom.top + 4.0)
    y_cap = snap(max(string_top - length - 0.6, y_cap))
    plate, bottom = place_mim(cell, half, x_caps, y_cap, length)
    other, other_bottom = place_mim(cell, half, snap(x_caps + half + 2.0), y_cap, length)
    rect(cell, "Metal5", (bottom.right - 0.1, bottom.bottom, other_bottom.left + 0.1, bottom.top))
    rect(cell, "TopMetal1", (plate.right - 0.1, plate.center().y - 5.0, other.left + 0.1, plate.center().y + 5.0))
    level = snap(y_cap + 2.0)
    mim_top_tab(cell, plate, x_land, level)
    rows.attach("VDD", x_land, level)
    level = snap(level + 3.0)
    pad = via_pad(cell, "Metal3", "Metal5", x_land, level)
    rect(cell, "Metal5", (pad.left, level - 0.5, bottom.left + 0.5, level + 0.5))
    rows.attach("timing", x_land, level)

    pins = rows.finish(["RST", "RSTB", "VDD", "VDDH", "VSS"], cell.dbbox().top + 1.0)
    if labelled:
        label_pins(cell, pins)
    return cell, pins


# device sizes from circuits/*.spice (um), total width over ng fingers as in SPICE
MATCHED_SIZES = {
    "core_n": {"w": 30.0, "l": 1.0, "ng": 10},  # inv_amp xmn
    "core_p": {"w": 40.0, "l": 1.0, "ng": 8},  # inv_amp xmp
    "replica_n": {"w": 3.0, "l": 1.0, "count": 4},  # bias_gen xnrep1-4
    "replica_p": {"w": 6.0, "l": 1.0, "count": 4},  # bias_gen xprep1-4
    "copy_p": {"w": 6.0, "l": 1.0, "count": 4},  # bias_gen xpcopy1-4
    "gate_pr": {"w": 0.3, "l": 3.0},  # inv_amp xprn, xprp, each device of the pair
    "gate_reset": {"w": 0.15, "l": 1.0},  # inv_amp xrstn, xrstp
    "input_pr": {"w": 0.15, "l": 10.0},  # pseudo_res_in, each device of the pair
    "input_reset": {"w": 0.15, "l": 1.0},  # preamp_open xrstin_p, xrstin_n
    "cap_unit": {"w": 11.2, "l": 11.2},  # inv_amp xcin*, xcf*
    "cap_input_units": 13,
    "cap_feedback_units": 1,
}

# core row pitch and wiring
FINGER_PITCH = 2.0
ROW_TRACK = 0.5
ROW_RAIL = 0.8
ROW_TRACK_PITCH = 0.8
CUT_SIZE = 0.29
PAD_SIZE = 0.4


def finger_of(name):
    """Width and length of one finger of a sized device."""
    size = MATCHED_SIZES[name]
    return size["w"] / size.get("ng", 1), size["l"]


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


def draw_core_row(layout, labelled=False):
    """Core row: both inverter cores interdigitated with the replicas, gates outside, outputs between."""
    cell = layout.create_cell("core_row")
    n_width, n_length = finger_of("core_n")
    p_width, p_length = finger_of("core_p")
    r_width, r_length = finger_of("replica_n")
    rp_width, rp_length = finger_of("replica_p")

    # nmos order outward from the axis, the same on both sides: A channel P, B channel N, R replica
    n_order = ["R", "A", "B", "B", "A", "R", "A", "B", "B", "A", "A", "B"]
    assert n_order.count("A") * 2 == MATCHED_SIZES["core_n"]["ng"]
    assert n_order.count("B") * 2 == MATCHED_SIZES["core_n"]["ng"]
    assert n_order.count("R") * 2 == MATCHED_SIZES["replica_n"]["count"]
    # pmos replica well between the dummies: R diode units, C copies, mirror-symmetric
    p_order = "RCCRRCCR"
    assert p_order.count("R") == MATCHED_SIZES["replica_p"]["count"]
    assert p_order.count("C") == MATCHED_SIZES["copy_p"]["count"]
    n_slots = len(n_order) + 1
    n_half = n_slots * FINGER_PITCH

    # tracks between the rows, from the nmos row up
    n_top = max(n_width, r_width)
    y_vss = n_top + 0.5 + ROW_RAIL / 2
    y_outp = y_vss + ROW_RAIL / 2 + 0.3 + ROW_TRACK / 2
    y_outn = y_outp + ROW_TRACK_PITCH
    y_drain = y_outn + ROW_TRACK_PITCH
    y_vbp = y_drain + ROW_TRACK_PITCH
    y_vdd = y_vbp + ROW_TRACK / 2 + 0.3 + ROW_RAIL / 2
    y_pad = y_vdd + ROW_RAIL / 2 + 0.3 + PAD_SIZE / 2
    y_p = snap(y_pad + PAD_SIZE / 2 + 0.35)

    # gate tracks under the nmos row, channel P and N gates equally far from VSS
    y_gvss = -0.9
    y_gnp = y_gvss - ROW_TRACK_PITCH
    y_vbn = y_gnp - ROW_TRACK_PITCH
    y_gnn = y_vbn - ROW_TRACK_PITCH
    y_sub = y_gnn - ROW_TRACK / 2 - 0.3 - ROW_RAIL / 2

    # nmos row
    columns = []
    for side in (-1, 1):
        for index, role in enumerate(n_order + ["D"]):
            centre = side * (index + 0.5) * FINGER_PITCH
            width, length = (r_width, r_length) if role == "R" else (n_width, n_length)
            mos = place_mos(cell, "nmos", width, length, 1, centre - length / 2 - SD_LENGTH, 0.0, gate="bottom")
            source, drain = (mos.sd[0], mos.sd[1]) if side < 0 else (mos.sd[1], mos.sd[0])
            columns.append((side, role, mos, source, drain))
    for side, role, mos, source, drain in columns:
        stripe_to_track(cell, source, y_vss)
        target = {"A": y_outp, "B": y_outn, "R": y_drain, "D": y_vss}[role]
        stripe_to_track(cell, drain, target)
        gate_y = {"A": y_gnp, "B": y_gnn, "R": y_vbn, "D": y_gvss}[role]
        gate = mos.gate
        vline(cell, "Metal1", gate.center().x, gate_y - CUT_SIZE / 2, gate.top, 0.26)
        cut(cell, "Metal1", "Metal2", gate.center().x, gate_y)

    # pmos row: channel P well, replica well, channel N well
    p_slots = MATCHED_SIZES["core_p"]["ng"] + 2
    r_slots = len(p_order) + 2
    middle_half = r_slots / 2 * FINGER_PITCH
    well_gap = 4.0
    outer_start = middle_half + well_gap
    outer_end = outer_start + p_slots * FINGER_PITCH
    p_rows = []
    for index, role in enumerate("D" + p_order + "D"):
        centre = -middle_half + (index + 0.5) * FINGER_PITCH
        p_rows.append(("M", role, centre, rp_width, rp_length))
    for side in (-1, 1):
        for index in range(p_slots):
            centre = side * (outer_start + (index + 0.5) * FINGER_PITCH)
            role = "D" if index in (0, p_slots - 1) else ("A" if side < 0 else "B")
            p_rows.append(("L" if side < 0 else "R", role, centre, p_width, p_length))

    p_devices = []
    for section, role, centre, width, length in p_rows:
        dummy = role == "D"
        # dummies of the replica well sit on VDD from below, those of the core wells on their well from above
        mos = place_mos(cell, "pmos", width, length, 1, centre - length / 2 - SD_LENGTH, y_p,
                            gate="bottom" if dummy and section == "M" else "top", narrow=dummy)
        # sources toward the axis on the left, away from it on the right, as in the nmos row
        source, drain = (mos.sd[0], mos.sd[1]) if centre < 0 else (mos.sd[1], mos.sd[0])
        p_devices.append((section, role, mos, source, drain))
    gate_top = max(mos.gate.top for _, role, mos, _, _ in p_devices if role != "D")
    y_gate_p = gate_top + 0.5 + ROW_TRACK / 2
    y_tap = y_gate_p + ROW_TRACK / 2 + 0.5

    for section, role, mos, source, drain in p_devices:
        dummy = role == "D"
        if dummy and section != "M":
            # all three terminals on the well tap, so the dummy adds no VDD junction inside a core well
            for stripe in (source, drain):
                rect(cell, "Metal1", box(stripe.left, stripe.bottom, stripe.right, y_tap + 0.5))
            vline(cell, "Metal1", mos.gate.center().x, mos.gate.bottom, y_tap + 0.5, 0.26)
            continue
        stripe_to_track(cell, source, y_vdd)
        if dummy:
            stripe_to_track(cell, drain, y_vdd)
            gate = mos.gate
            vline(cell, "Metal1", gate.center().x, y_vdd, gate.top, 0.26)
            cut(cell, "Metal1", "Metal2", gate.center().x, y_vdd)
            continue
        target = {"A": y_outp, "B": y_outn, "R": y_vbp, "C": y_drain}[role]
        x = drain.center().x
        rect(cell, "Metal1", box(drain.left, y_pad - PAD_SIZE / 2, drain.right, drain.top))
        cut(cell, "Metal1", "Metal3", x, y_pad, PAD_SIZE)
        vline(cell, "Metal3", x, target - CUT_SIZE / 2, y_pad, 0.3)
        cut(cell, "Metal2", "Metal3", x, target)
        gate = mos.gate
        vline(cell, "Metal1", gate.center().x, gate.bottom, y_gate_p + CUT_SIZE / 2, 0.26)
        cut(cell, "Metal1", "Metal2", gate.center().x, y_gate_p)

    # wells and their taps
    wells = {}
    for section, net in (("L", "NWP"), ("M", "VDD"), ("R", "NWN")):
        actives = [mos.active for sec, _, mos, _, _ in p_devices if sec == section]
        left = min(item.left for item in actives)
        right = max(item.right for item in actives)
        tap_y = y_tap
        tap_box = tap(cell, "ntap1", left, tap_y, right - left, NTAP_WIDTH)
        well = box(left - 0.4, y_p - 0.4, right + 0.4, tap_y + NTAP_WIDTH + 0.4)
        rect(cell, "NWell", well)
        wells[net] = (well, tap_box)

    # row tracks
    x_n = n_half
    x_p = outer_end
    riser = middle_half + well_gap / 2
    hline(cell, "Metal2", y_vss, -x_n, x_n, ROW_RAIL)
    hline(cell, "Metal2", y_outp, -x_p, x_n)
    hline(cell, "Metal2", y_outn, -x_n, x_p)
    hline(cell, "Metal2", y_drain, -riser + 1.0, riser + 0.3)
    hline(cell, "Metal2", y_vbp, -middle_half, middle_half)
    hline(cell, "Metal2", y_vdd, -x_p, x_p, ROW_RAIL)
    hline(cell, "Metal2", y_gvss, -x_n, x_n)
    gnp = hline(cell, "Metal2", y_gnp, -x_n, x_n)
    vbn = hline(cell, "Metal2", y_vbn, -x_n, x_n)
    gnn = hline(cell, "Metal2", y_gnn, -x_n, x_n)
    gpp = hline(cell, "Metal2", y_gate_p, -x_p, -outer_start)
    hline(cell, "Metal2", y_gate_p, -riser - 0.3, middle_half)
    gpn = hline(cell, "Metal2", y_gate_p, outer_start, x_p)

    # substrate strip under the gate tracks
    tap(cell, "ptap1", -x_n, y_sub - 0.5, 2 * x_n, 1.0)
    hline(cell, "Metal2", y_sub, -x_n, x_n, ROW_RAIL)
    for index in range(-int(x_n / 4), int(x_n / 4) + 1):
        cut(cell, "Metal1", "Metal2", index * 4.0, y_sub)

    # the three VSS tracks joined over the end dummies
    risers = []
    for side in (-1, 1):
        x = side * (n_half - FINGER_PITCH / 2)
        risers.append(Pin("VSS", "Metal3", vline(cell, "Metal3", x, y_sub - 0.3, y_vss + 0.3, 0.4)))
        for y in (y_sub, y_gvss, y_vss):
            cut(cell, "Metal2", "Metal3", x, y, 0.4)

    # replica well tap to VDD over the replica dummies
    y_top = y_tap + NTAP_WIDTH + 1.2
    for side in (-1, 1):
        x = side * (middle_half - FINGER_PITCH / 2)
        risers.append(Pin("VDD", "Metal3", vline(cell, "Metal3", x, y_vdd - 0.3, y_tap + 0.8, 0.4)))
        cut(cell, "Metal2", "Metal3", x, y_vdd, 0.4)
        cut(cell, "Metal1", "Metal3", x, y_tap + 0.5, PAD_SIZE)

    # diode replicas: drain riser up to the VBP gate track
    for section, role, mos, source, drain in p_devices:
        if role == "R":
            x = drain.center().x
            vline(cell, "Metal3", x, y_pad, y_gate_p + 0.2, 0.3)
            cut(cell, "Metal2", "Metal3", x, y_gate_p)

    # VBP and DRAIN leave upward between the wells
    vbp = vline(cell, "Metal3", -riser, y_gate_p - 0.3, y_top, 0.5)
    cut(cell, "Metal2", "Metal3", -riser, y_gate_p, 0.4)
    drain_riser = vline(cell, "Metal3", riser, y_drain - 0.3, y_top, 0.5)
    cut(cell, "Metal2", "Metal3", riser, y_drain, 0.4)

    # core well taps out to the sides on Metal2
    well_pins = {}
    for net, side in (("NWP", -1), ("NWN", 1)):
        tap_box = wells[net][1]
        x_outer = side * (x_p + 1.0)
        end = tap_box.left if side < 0 else tap_box.right
        hline(cell, "Metal2", y_tap + 0.5, min(x_outer, end - side * 0.5), max(x_outer, end - side * 0.5), 0.5)
        cut(cell, "Metal1", "Metal2", end - side * 0.5, y_tap + 0.5, PAD_SIZE)
        well_pins[net] = box(x_outer - 0.25, y_tap + 0.25, x_outer + 0.25, y_tap + 0.75)

    pins = [
        Pin("GNP", "Metal2", gnp), Pin("GNN", "Metal2", gnn), Pin("VBN", "Metal2", vbn),
        Pin("GPP", "Metal2", gpp), Pin("GPN", "Metal2", gpn),
        Pin("VBP", "Metal3", box(vbp.left, y_top - 0.5, vbp.right, y_top)),
        Pin("DRAIN", "Metal3", box(drain_riser.left, y_top - 0.5, drain_riser.right, y_top)),
        Pin("OUTP", "Metal2", box(-x_p, y_outp - ROW_TRACK / 2, -x_p + 0.5, y_outp + ROW_TRACK / 2)),
        Pin("OUTN", "Metal2", box(x_p - 0.5, y_outn - ROW_TRACK / 2, x_p, y_outn + ROW_TRACK / 2)),
        Pin("VDD", "Metal2", box(-x_p, y_vdd - ROW_RAIL / 2, -x_p + 0.5, y_vdd + ROW_RAIL / 2)),
        Pin("VDD", "Metal2", box(x_p - 0.5, y_vdd - ROW_RAIL / 2, x_p, y_vdd + ROW_RAIL / 2)),
        Pin("NWP", "Metal2", well_pins["NWP"]), Pin("NWN", "Metal2", well_pins["NWN"]),
    ] + risers
    if labelled:
        label_once(cell, pins)
    return cell, pins


# capacitor array
CAP_PITCH = 14.0
CAP_CHANNELS = "PNNPPNNP"  # channel of each column, both centroids on the middle
CAP_ROWS = 7


def cap_plan():
    """Net of every unit: (column, row) -> (channel, half, role), role input or feedback."""
    plan = {}
    for column, channel in enumerate(CAP_CHANNELS):
        columns = [index for index, item in enumerate(CAP_CHANNELS) if item == channel]
        # outer columns of a channel start with an n unit, inner ones with a p unit
        starts_n = columns.index(column) in (0, 3)
        for row in range(CAP_ROWS):
            half = "n" if (row % 2 == 0) == starts_n else "p"
            plan[column, row] = [channel, half, "input"]
    # feedback units next to the middle
    for column, row in ((3, 3), (4, 2), (2, 3), (5, 2)):
        plan[column, row][2] = "feedback"
    for channel in "PN":
        for half in "np":
            units = [key for key, value in plan.items() if value[0] == channel and value[1] == half]
            feedback = [key for key in units if plan[key][2] == "feedback"]
            assert len(units) - len(feedback) == MATCHED_SIZES["cap_input_units"], (channel, half)
            assert len(feedback) == MATCHED_SIZES["cap_feedback_units"], (channel, half)
    return plan


def draw_cap_array(layout, labelled=False):
    """Common-centroid array of every input and feedback capacitor with a ring of dummies."""
    cell = layout.create_cell("cap_array")
    unit = layout.create_cell("cap_unit")
    size = MATCHED_SIZES["cap_unit"]
    capacitor = place(unit, "cmim", {"w": micron(size["w"]), "l": micron(size["l"])})
    mim = size["w"]
    margin = MIM_BOTTOM_ENCLOSURE
    inset = bounds(capacitor, "TopMetal1").left - bounds(capacitor, "MIM").left
    pitch = CAP_PITCH
    columns = len(CAP_CHANNELS)
    plan = cap_plan()
    pins = []

    def origin(column, row):
        return column * pitch, row * pitch

    ring = [(c, r) for c in range(-1, columns + 1) for r in range(-1, CAP_ROWS + 1)
            if c in (-1, columns) or r in (-1, CAP_ROWS)]
    for column in range(-1, columns + 1):
        for row in range(-1, CAP_ROWS + 1):
            x, y = origin(column, row)
            place_cell(cell, unit, x, y)

    # dummy ring: plates joined along the ring and shorted together
    for column, row in ring:
        x, y = origin(column, row)
        for dc, dr in ((1, 0), (0, 1)):
            if (column + dc, row + dr) not in ring:
                continue
            if dc:
                rect(cell, "Metal5", box(x + mim, y + 4.0, x + pitch, y + mim - 4.0))
                rect(cell, "TopMetal1", box(x + mim - inset, y + 4.6, x + pitch + inset, y + mim - 4.6))
                via_stack(cell, "Metal5", "TopMetal1", box(x + mim + 0.4, y + 4.6, x + pitch - 0.4, y + mim - 4.6))
            else:
                rect(cell, "Metal5", box(x + 4.0, y + mim, x + mim - 4.0, y + pitch))
                rect(cell, "TopMetal1", box(x + 4.6, y + mim - inset, x + mim - 4.6, y + pitch + inset))
                via_stack(cell, "Metal5", "TopMetal1", box(x + 4.6, y + mim + 0.4, x + mim - 4.6, y + pitch - 0.4))

    # top plates: two TopMetal2 straps over each column, one for each half
    strap_offset = {"n": 2.8, "p": 8.4}
    strap_width = 2.4
    bar_names = ["GNP", "GPP", "VSS", "GPN", "GNN"]
    bar_height = 2.0
    bar_base = CAP_ROWS * pitch + mim - inset + 2.4
    bars = {name: bar_base + index * 2 * bar_height for index, name in enumerate(bar_names)}
    array_left = -pitch + inset
    array_right = columns * pitch + mim - inset
    bar_right = (columns - 1) * pitch + mim - inset
    for name, y in bars.items():
        if name == "VSS":
            rect(cell, "TopMetal1", box(array_left, y, array_right, y + bar_height))
        else:
            rect(cell, "TopMetal1", box(-1.0, y, bar_right, y + bar_height))
    for x in (array_left, columns * pitch + inset):
        rect(cell, "TopMetal1", box(x, CAP_ROWS * pitch + inset, x + mim - 2 * inset, bars["VSS"] + bar_height))
    for column in range(columns):
        x, _ = origin(column, 0)
        channel = CAP_CHANNELS[column]
        for half in "np":
            net = f"G{half.upper()}{channel}"
            centre = x + strap_offset[half]
            rect(cell, "TopMetal2", box(centre - strap_width / 2, 0.5, centre + strap_width / 2, bars[net] + bar_height))
            via_stack(cell, "TopMetal1", "TopMetal2", box(centre - 0.95, bars[net] + 0.05, centre + 0.95, bars[net] + bar_height - 0.05))
            for row in range(CAP_ROWS):
                if plan[column, row][1] != half:
                    continue
                _, y = origin(column, row)
                for offset in (3.0, mim - 3.0):
                    via_stack(cell, "TopMetal1", "TopMetal2", box(centre - 0.95, y + offset - 0.95, centre + 0.95, y + offset + 0.95))

    # bottom plates: Metal4 spines in the gaps down to Metal3 buses under the ring
    bus_names = ["INP", "INN", "FBP", "FBN", "VSS"]
    bus_y = {name: -pitch - margin - 1.0 - index * 1.0 for index, name in enumerate(bus_names)}
    bus_left = -pitch - margin
    bus_right = columns * pitch + mim + margin
    for name, y in bus_y.items():
        hline(cell, "Metal3", y, bus_left, bus_right, 0.6)
    for column in range(columns):
        x, _ = origin(column, 0)
        channel = CAP_CHANNELS[column]
        spine = box(x - 1.0, bus_y[f"IN{channel}"] - 0.3, x - 0.2, CAP_ROWS * pitch - margin)
        rect(cell, "Metal4", spine)
        cut(cell, "Metal3", "Metal4", spine.center().x, bus_y[f"IN{channel}"], 0.4)
        for row in range(CAP_ROWS):
            _, y = origin(column, row)
            if plan[column, row][2] == "feedback":
                tab = rect(cell, "Metal5", box(x + mim + margin - 0.1, y + 2.0, x + mim + margin + 0.8, y + mim - 2.0))
                feed = box(x + mim + 0.7, bus_y[f"FB{channel}"] - 0.3, x + mim + 1.5, tab.top)
                rect(cell, "Metal4", feed)
                cut(cell, "Metal3", "Metal4", feed.center().x, bus_y[f"FB{channel}"], 0.4)
                for k in range(4):
                    cut(cell, "Metal4", "Metal5", x + mim + 1.095, tab.bottom + 0.6 + k * 2.0, 0.19)
                continue
            for k in range(5):
                cut(cell, "Metal4", "Metal5", x - 0.405, y + 1.0 + k * 2.3, 0.19)

    # ring to the VSS bus at both lower corners
    for x in (-pitch - margin + 0.3, columns * pitch + mim + margin - 0.7):
        rect(cell, "Metal4", box(x, bus_y["VSS"] - 0.3, x + 0.4, -pitch + 2.0))
        for k in range(3):
            cut(cell, "Metal4", "Metal5", x + 0.2, -pitch + 0.2 + k * 0.6, 0.19)
        cut(cell, "Metal3", "Metal4", x + 0.2, bus_y["VSS"], 0.4)

    for name, y in bus_y.items():
        pins.append(Pin(name, "Metal3", box(bus_left, y - 0.3, bus_left + 0.3, y + 0.3)))
        pins.append(Pin(name, "Metal3", box(bus_right - 0.3, y - 0.3, bus_right, y + 0.3)))
    for name, y in bars.items():
        pins.append(Pin(name, "TopMetal1", box(-1.0, y, bar_right, y + bar_height)))
    if labelled:
        label_once(cell, pins)
    return cell, pins


# small devices in a ladder: one device a row, each terminal on its own Metal2 line to a Metal3 column
LADDER_ROW = 4.0
LADDER_COLUMN = 0.8


def draw_ladder(layout, name, devices, pins, labelled=False):
    """Devices (kind, w, l, (left, gate, right), bulk) one a row, wired to one Metal3 column a net.

    pmos rows that follow each other with the same bulk share a well and its tap; the pins
    are the tops of the columns of the nets listed in pins.
    """
    cell = layout.create_cell(name)
    x_device = 2.5
    placed = []
    levels = []
    wells = []
    for index, (kind, w, l, nets, bulk) in enumerate(devices):
        base = index * LADDER_ROW
        mos = place_mos(cell, kind, w, l, 1, x_device, base + 2.0, gate="top")
        left, right = mos.sd[0], mos.sd[-1]
        low = base + 0.4
        high = base + 1.2
        rect(cell, "Metal1", box(left.left, low - CUT_SIZE / 2, left.right, left.top))
        rect(cell, "Metal1", box(right.left, high - CUT_SIZE / 2, right.right, right.top))
        levels.append((nets[0], left.center().x, low))
        levels.append((nets[2], right.center().x, high))
        levels.append((nets[1], mos.gate.center().x, mos.gate.center().y))
        placed.append((kind, mos, bulk, base))
        if kind == "pmos":
            if wells and wells[-1][0] == bulk and wells[-1][2] == index - 1:
                wells[-1][2] = index
            else:
                wells.append([bulk, index, index])
    x_columns = max(mos.active.right for _, mos, _, _ in placed) + 1.5

    # wells with a tap strip at their left
    for bulk, first, last in wells:
        y1 = first * LADDER_ROW + 1.2
        y2 = last * LADDER_ROW + 2.0 + 0.9
        strip = tap(cell, "ntap1", 0.4, y1 + 0.4, NTAP_WIDTH, snap(y2 - y1 - 0.8))
        rect(cell, "NWell", box(0.0, y1, x_columns - 0.9, y2))
        tie = first * LADDER_ROW - 0.4
        rect(cell, "Metal1", box(strip.left, tie - CUT_SIZE / 2, strip.right, strip.bottom + 0.1))
        levels.append((bulk, strip.center().x, tie))

    # substrate strip under the nmos rows
    if any(kind == "nmos" for kind, _, _, _ in placed):
        strip = tap(cell, "ptap1", x_device, -1.4, snap(x_columns - 1.0 - x_device), 1.0)
        levels.append(("VSS", strip.left + 0.3, -0.9))

    nets = []
    for net, _, _ in levels:
        if net not in nets:
            nets.append(net)
    column = {net: x_columns + index * LADDER_COLUMN for index, net in enumerate(nets)}
    top = len(devices) * LADDER_ROW + 0.5
    for net, x, y in levels:
        cut(cell, "Metal1", "Metal2", x, y, PAD_SIZE)
        hline(cell, "Metal2", y, x, column[net], 0.3)
        cut(cell, "Metal2", "Metal3", column[net], y, PAD_SIZE)
    result = []
    for net in nets:
        ys = [y for item, _, y in levels if item == net]
        high = top if net in pins else max(ys)
        vline(cell, "Metal3", column[net], min(ys) - 0.2, high, 0.3)
        if net in pins:
            result.append(Pin(net, "Metal3", box(column[net] - 0.15, top - 0.5, column[net] + 0.15, top)))
    if labelled:
        label_pins(cell, result)
    return cell, result


def draw_gate_bias(layout, name="gate_bias", labelled=False):
    """One channel's gate pseudo-resistors (xprn, xprp) and reset switches (xrstn, xrstp)."""
    pr = MATCHED_SIZES["gate_pr"]
    reset = MATCHED_SIZES["gate_reset"]
    devices = [
        ("nmos", pr["w"], pr["l"], ("VBN", "VPRN", "MIDN"), "VSS"),
        ("nmos", pr["w"], pr["l"], ("MIDN", "VPRN", "GN"), "VSS"),
        ("nmos", reset["w"], reset["l"], ("GN", "RST", "VBN"), "VSS"),
        ("nmos", pr["w"], pr["l"], ("VBP", "VPRP", "MIDP"), "VSS"),
        ("nmos", pr["w"], pr["l"], ("MIDP", "VPRP", "GP"), "VSS"),
        ("pmos", reset["w"], reset["l"], ("GP", "RSTB", "VBP"), "VDD"),
    ]
    return draw_ladder(layout, name, devices, ["VBN", "VPRN", "GN", "RST", "VBP", "VPRP", "GP", "RSTB", "VSS", "VDD"], labelled)


def draw_input_bias(layout, name="input_bias", labelled=False):
    """One input's pseudo-resistor (pseudo_res_in, a pmos pair on its own well) and reset switch."""
    pr = MATCHED_SIZES["input_pr"]
    reset = MATCHED_SIZES["input_reset"]
    devices = [
        ("nmos", reset["w"], reset["l"], ("IN", "RST", "VREF"), "VSS"),
        ("pmos", pr["w"], pr["l"], ("IN", "VPR", "MID"), "MID"),
        ("pmos", pr["w"], pr["l"], ("MID", "VPR", "VREF"), "MID"),
    ]
    return draw_ladder(layout, name, devices, ["IN", "RST", "VREF", "VPR", "VSS"], labelled)


# assembly
PERIPHERY = (
    ("error_amp", draw_error_amp),
    ("bias", draw_bias),
    ("pr_bias", draw_pr_bias),
    ("vref_div", draw_vref_div),
    ("por", draw_por),
)
CHANNEL_ROW = 0.8
CHANNEL_RAIL = 3.0
CHANNEL_ROWS = [
    (("GNP", "GNN"), CHANNEL_ROW),
    (("GPP", "GPN"), CHANNEL_ROW),
    (("VSS",), CHANNEL_RAIL),
    (("VBN",), CHANNEL_ROW),
    (("VBP",), CHANNEL_ROW),
    (("VPRN",), CHANNEL_ROW),
    (("VPRP",), CHANNEL_ROW),
    (("VPR",), CHANNEL_ROW),
    (("IPR",), CHANNEL_ROW),
    (("RST",), CHANNEL_ROW),
    (("RSTB",), CHANNEL_ROW),
    (("VREF",), CHANNEL_ROW),
    (("IEA1",), CHANNEL_ROW),
    (("IEA2",), CHANNEL_ROW),
    (("IVGA",), CHANNEL_ROW),
    (("IENV",), CHANNEL_ROW),
    (("ILP",), CHANNEL_ROW),
    (("ICMP",), CHANNEL_ROW),
    (("OUTP", "OUTN"), CHANNEL_ROW),
    (("FBP", "FBN"), CHANNEL_ROW),
    (("NWEP", "NWEN"), CHANNEL_ROW),
    (("NWP", "NWN"), CHANNEL_ROW),
    (("SENSE",), CHANNEL_ROW),
    (("DRAIN",), CHANNEL_ROW),
    (("IBIAS",), CHANNEL_ROW),
    (("VDDH",), CHANNEL_RAIL),
    (("VDD",), CHANNEL_RAIL),
]


class Channel:
    """Metal4 rows above the rows of the amplifier; every net reaches its row by a straight vertical."""

    def __init__(self, cell, base):
        self.cell = cell
        self.level = {}
        self.width = {}
        self.spans = {}
        y = base
        for names, width in CHANNEL_ROWS:
            for name in names:
                self.level[name] = snap(y + width / 2)
                self.width[name] = width
            y += width + (0.6 if width > 1 else 0.4)
        self.top = snap(y)
        self.below = []  # (net, layer, x, width) of every vertical that rises into the channel

    def reach(self, net, x):
        """Make the row of a net long enough to pass x."""
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def rise(self, net, x, y, layer="Metal3", width=0.4):
        """Vertical from y below the channel up to the net's row, with a via onto it."""
        level = self.level[net]
        vline(self.cell, layer, x, y, level + width / 2, width)
        cut(self.cell, layer, "Metal4", x, level, max(width, 0.4))
        self.reach(net, x)
        self.below.append((net, layer, x, width))

    def drop(self, net, x, y, layer="Metal2", width=0.3):
        """Vertical from y above the channel down to the net's row, with a via onto it."""
        level = self.level[net]
        vline(self.cell, layer, x, level - width / 2, y, width)
        cut(self.cell, layer, "Metal4", x, level, 0.4)
        self.reach(net, x)

    def finish(self):
        """Draw every row from its first to its last connection."""
        for names, _ in CHANNEL_ROWS:
            drawn = sorted(self.spans[name] for name in names if name in self.spans)
            for (_, high), (low, _) in zip(drawn, drawn[1:]):
                assert low - high > 2.0, f"channel row {names} overlaps"
        for net, (low, high) in self.spans.items():
            width = self.width[net]
            hline(self.cell, "Metal4", self.level[net], low - 0.4, high + 0.4, 0.4 if width < 1 else width)

    def row(self, net):
        """Box of a net's row as drawn."""
        low, high = self.spans[net]
        half = (0.4 if self.width[net] < 1 else self.width[net]) / 2
        return box(low - 0.4, self.level[net] - half, high + 0.4, self.level[net] + half)


def periphery_cells(layout):
    """The periphery cells without labels, with their pins' nets in upper case."""
    cells = {}
    for block, draw in PERIPHERY:
        cell, pins = draw(layout)
        cells[block] = (cell, [Pin(pin.net.upper(), pin.layer, pin.box) for pin in pins])
    return cells


def pins_of(pins, net):
    """Every pin of a net."""
    return [pin for pin in pins if pin.net == net]


def draw_preamp_open(layout):
    """The whole amplifier with both loops brought out: placement, wiring and the 26 pin labels."""
    cell = layout.create_cell("preamp_open")
    labels = []

    # core row on the axis, capacitor array under it
    core, core_pins = draw_core_row(layout)
    place_cell(cell, core)
    array, array_pins = draw_cap_array(layout)
    array_box = array.dbbox()
    bar_top = max(pin.box.top for pin in array_pins if pin.layer == "TopMetal1")
    array_x = -(CAP_PITCH * (len(CAP_CHANNELS) - 1) + MATCHED_SIZES["cap_unit"]["w"]) / 2
    array_y = -8.0 - bar_top
    place_cell(cell, array, array_x, array_y)
    array_pins = move_pins(array_pins, array_x, array_y)

    # channel gate bias beside the core row, input bias beside the array
    gate_bias, gate_pins = draw_gate_bias(layout)
    input_bias, input_pins = draw_input_bias(layout)
    gate_width = gate_bias.dbbox().right
    gate_x = -44.0 - gate_width
    placed_gate = {"P": move_pins(gate_pins, gate_x, 0.0), "N": move_pins(gate_pins, -gate_x, 0.0, mirror=True)}
    place_cell(cell, gate_bias, gate_x, 0.0)
    place_cell(cell, gate_bias, -gate_x, 0.0, mirror=True)
    input_box = input_bias.dbbox()
    input_x = array_box.left + array_x - 1.2 - input_box.right
    input_y = min(pin.box.bottom for pin in array_pins if pin.layer == "Metal3") - 2.0 - input_box.top
    placed_input = {"P": move_pins(input_pins, input_x, input_y), "N": move_pins(input_pins, -input_x, input_y, mirror=True)}
    place_cell(cell, input_bias, input_x, input_y)
    place_cell(cell, input_bias, -input_x, input_y, mirror=True)

    cells = periphery_cells(layout)
    top_below = max(core.dbbox().top, gate_bias.dbbox().top)

    # error amplifiers beside the channels, mirrored, pins toward the axis
    ea, ea_pins = cells["error_amp"]
    ea_box = ea.dbbox()
    ea_x = input_x - 1.0 - 6.0 + ea_box.left
    ea_y = top_below - ea_box.top
    place_cell(cell, ea, ea_x, ea_y, mirror=True)
    place_cell(cell, ea, -ea_x, ea_y)
    placed_ea = {"P": move_pins(ea_pins, ea_x, ea_y, mirror=True), "N": move_pins(ea_pins, -ea_x, ea_y)}

    channel = Channel(cell, top_below + 2.0)
    core_pin = {}
    for pin in core_pins:
        if pin.layer == "Metal2" or pin.net in ("VBP", "DRAIN"):
            core_pin.setdefault(pin.net, []).append(pin.box)

    # core risers: VBP and DRAIN between the wells, VDD over the replica dummies, VSS over the end dummies
    channel.rise("VBP", core_pin["VBP"][0].center().x, core_pin["VBP"][0].bottom)
    channel.rise("DRAIN", core_pin["DRAIN"][0].center().x, core_pin["DRAIN"][0].bottom)
    for pin in core_pins:
        if pin.layer == "Metal3" and pin.net in ("VDD", "VSS"):
            channel.rise(pin.net, pin.box.center().x, pin.box.top - 0.4)

    # corridor beside the core row: well, gates, output and VBN of each channel
    core_right = core.dbbox().right
    for channel_name, side in (("P", -1), ("N", 1)):
        # each Metal2 track of the row runs out to its own Metal3 riser, one um apart
        vdd = [pin for pin in core_pin["VDD"] if (pin.center().x < 0) == (side < 0)][0]
        tracks = [("NW" + channel_name, core_pin["NW" + channel_name][0], 0.5),
                  ("GP" + channel_name, core_pin["GP" + channel_name][0], 1.5),
                  ("GN" + channel_name, core_pin["GN" + channel_name][0], 3.0),
                  ("OUT" + channel_name, core_pin["OUT" + channel_name][0], 4.5),
                  ("VBN", core_pin["VBN"][0], 5.5),
                  ("VDD", vdd, 6.5)]
        for net, wire, offset in tracks:
            x, y = stretch(cell, "Metal2", wire, side * (core_right + offset))
            cut(cell, "Metal2", "Metal3", x, y, 0.4)
            if net.startswith("G"):
                # the gate risers start at the array's bar of the same net
                bar = [pin for pin in array_pins if pin.net == net][0].box
                cut(cell, "Metal3", "TopMetal1", x, bar.center().y, 0.4)
                y = bar.center().y - 0.2
            channel.rise(net, x, y)

        # gate bias columns straight up
        for pin in placed_gate[channel_name]:
            net = {"GN": "GN" + channel_name, "GP": "GP" + channel_name}.get(pin.net, pin.net)
            channel.rise(net, pin.box.center().x, pin.box.bottom, "Metal3", 0.3)

        # input bias: IN to the input bus, the rest up the corridor
        bus = {pin.net: pin.box for pin in array_pins if pin.layer == "Metal3" and (pin.box.center().x < 0) == (side < 0)}
        for pin in placed_input[channel_name]:
            x = pin.box.center().x
            if pin.net == "IN":
                y_bus = bus["IN" + channel_name].center().y
                vline(cell, "Metal3", x, pin.box.bottom, y_bus + 0.2, 0.3)
                cut(cell, "Metal2", "Metal3", x, y_bus, 0.4)
                end = bus["IN" + channel_name].center().x
                hline(cell, "Metal2", y_bus, min(x, end), max(x, end), 0.4)
                cut(cell, "Metal2", "Metal3", end, y_bus, 0.4)
                labels.append(Pin("IN" + channel_name, "Metal3", bus["IN" + channel_name]))
            else:
                channel.rise(pin.net, x, pin.box.bottom, "Metal3", 0.3)
        outer_input = min(pin.box.center().x for pin in placed_input[channel_name]) if side < 0 else \
            max(pin.box.center().x for pin in placed_input[channel_name])
        for net, offset in (("FB" + channel_name, 2.5), ("VSS", 3.5)):
            y_bus = bus[net].center().y
            end = bus[net].center().x
            x = outer_input + side * offset
            hline(cell, "Metal2", y_bus, min(x, end), max(x, end), 0.4)
            cut(cell, "Metal2", "Metal3", end, y_bus, 0.4)
            cut(cell, "Metal2", "Metal3", x, y_bus, 0.4)
            channel.rise(net, x, y_bus)

        # error amplifier pins straight up
        for pin in placed_ea[channel_name]:
            net = {"OUT": "OUT" + channel_name, "NW": "NWE" + channel_name, "IB": "IEA1" if side < 0 else "IEA2"}.get(pin.net, pin.net)
            if pin.layer == "Metal5":
                channel.rise(net, pin.box.center().x, pin.box.bottom, "Metal5", 2.0)
            else:
                channel.rise(net, pin.box.center().x, pin.box.bottom, pin.layer, 0.3)

    # far side: the periphery cells turned over, pins down into the channel
    order = ["por", "vref_div", "pr_bias", "bias"]
    gap = 8.0
    total = sum(cells[block][0].dbbox().width() for block in order) + gap * (len(order) - 1)
    blocked = [(x - width / 2 - 0.6, x + width / 2 + 0.6) for _, _, x, width in channel.below]
    x = -total / 2
    y_far = channel.top + 3.0
    for block in order:
        child, child_pins = cells[block]
        child_box = child.dbbox()
        shift = x - child_box.left
        for _ in range(200):
            spots = [shift + pin.box.center().x for pin in child_pins]
            if not any(low - 0.5 < spot < high + 0.5 for spot in spots for low, high in blocked):
                break
            shift += 0.5
        # pins on the top edge face the channel once the cell is turned over
        turned = sum(pin.box.center().y for pin in child_pins) / len(child_pins) > child_box.center().y
        place_y = y_far + child_box.top if turned else y_far - child_box.bottom
        flip = {"rotation": 180, "mirror": True} if turned else {}
        place_cell(cell, child, shift, place_y, **flip)
        for pin in move_pins(child_pins, shift, place_y, **flip):
            if pin.net in channel.level:
                channel.drop(pin.net, pin.box.center().x, pin.box.top, pin.layer, 0.3)
        x = shift + child_box.right + gap

    # rows that a strap in the top cell or a label needs to reach
    for channel_name, side in (("P", -1), ("N", 1)):
        for upper, lower in (("NW" + channel_name, "NWE" + channel_name),):
            if lower in channel.spans and upper in channel.spans:
                channel.reach(lower, channel.spans[upper][0] if side < 0 else channel.spans[upper][1])
    if "SENSE" in channel.spans:
        channel.reach("SENSE", core_pin["DRAIN"][0].center().x)
    extent = cell.dbbox()
    for rail in ("VSS", "VDD", "VDDH"):
        channel.reach(rail, extent.left + 1.0)
        channel.reach(rail, extent.right - 1.0)
    if "IBIAS" in channel.spans:
        channel.reach("IBIAS", extent.right - 1.0)
    channel.reach("VPR", extent.left + 1.0)
    channel.finish()

    # pins
    for net in ("OUTP", "OUTN", "FBP", "FBN", "NWP", "NWN", "NWEP", "NWEN", "DRAIN", "SENSE", "IBIAS", "VPR", "VDD", "VDDH",
                "VSS", "RST", "IVGA", "IENV", "ILP", "ICMP", "GNP", "GPP", "GNN", "GPN"):
        if net in channel.spans:
            row = channel.row(net)
            length = min(1.0, row.width())
            if net != "IBIAS" and row.center().x < 0:
                labels.append(Pin(net, "Metal4", box(row.left, row.bottom, row.left + length, row.top)))
            else:
                labels.append(Pin(net, "Metal4", box(row.right - length, row.bottom, row.right, row.top)))
    return cell, labels, channel


def draw_preamp(layout, open_cell, labels, channel):
    """Top cell: preamp_open with its loops closed by five straps and only the nine pins labelled."""
    cell = layout.create_cell("preamp")
    place_cell(cell, open_cell)
    straps = [("OUTP", "FBP"), ("OUTN", "FBN"), ("NWEP", "NWP"), ("NWEN", "NWN"), ("SENSE", "DRAIN")]
    for lower, upper in straps:
        if lower not in channel.spans or upper not in channel.spans:
            raise RuntimeError(f"the channel has no row for {lower} or {upper}")
        # the upper net's riser passes under the lower net's row, so one via joins them
        for net, layer, x, _ in channel.below:
            if net == upper and layer == "Metal3" and channel.spans[lower][0] <= x <= channel.spans[lower][1]:
                cut(cell, "Metal3", "Metal4", x, channel.level[lower], 0.4)
                break
        else:
            raise RuntimeError(f"no place for the strap from {lower} to {upper}")
    for pin in labels:
        if pin.net in ("INP", "INN", "OUTP", "OUTN", "VDD", "VDDH", "VSS", "IBIAS", "VPR"):
            label(cell, pin.net, pin.layer, pin.box)
    return cell


# picture colours of the layers shown, the wells and plates hatched
PICTURE_COLOURS = {"Activ": 0x00c000, "GatPoly": 0xff0000, "Metal1": 0x0000ff, "Metal2": 0xff00ff, "Metal3": 0x00aaaa,
                   "Metal4": 0xaaaa00, "Metal5": 0x888888, "TopMetal1": 0xff8800, "TopMetal2": 0x884400,
                   "NWell": 0xcccccc, "MIM": 0x444444}
PICTURE_HATCHED = ("NWell", "Metal5", "TopMetal1", "TopMetal2", "MIM")


def write_picture(gds, png, width=1200, height=640):
    """A PNG of the top cell preamp, for the documents."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell("preamp").cell_index(), 0)
    for name, colour in PICTURE_COLOURS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{LAYERS[name]}/0@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 5 if name in PICTURE_HATCHED else 2
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(arguments):
    """Write build/gds/preamp.gds with the cells preamp_open and preamp, and with --png FILE its picture."""
    layout = new_layout()
    open_cell, labels, channel = draw_preamp_open(layout)
    for pin in labels:
        label(open_cell, pin.net, pin.layer, pin.box)
    draw_preamp(layout, open_cell, labels, channel)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/preamp.gds")
    if arguments[:1] == ["--png"] and len(arguments) == 2:
        write_picture("build/gds/preamp.gds", arguments[1])
    elif arguments:
        raise SystemExit("usage: python3 layout/preamp.py [--png FILE]")


if __name__ == "__main__":
    main(sys.argv[1:])
