import math

from kit import MIM_BOTTOM_ENCLOSURE, box, cut, label_pins, Pin, rect, snap, via_stack, vline, write_cell
from rows import DeviceRows, RowDevice, RowGroup, place_mim, unit_row
from comparator import short_groups
from envelope import group_width


# schematic sizes (um) at scale 1: w and l of one finger, or the side of a cap
VGA_STAGE_SIZES = {
    "pair": (0.5, 1),             # xinp, xinn, five fingers a side
    "tail": (0.3, 10),            # xtail1-10
    "tail_switch": (1, 0.13),     # xtailsw
    "source": (1, 2),             # xsrc1-12, ten fingers each
    "source_switch": (1, 0.13),   # xsrcsw
    "rail_off": (0.3, 0.13),      # xvloff
    "follower": (1, 1),           # xfollow1-2
    "load": (1, 1),               # xlp1-5, xln1-5
    "pseudo": (0.15, 12),         # xprp1-2, xprn1-2, xplp1-2, xpln1-2
    "hold": (0.15, 1),            # xholdp, xholdn, xshortp, xshortn
    "coupler": 14,                # xcp, xcn
    "direct": 7,                  # xcdp, xcdn
    "cross": 4.3,                 # xcxp, xcxn
}

PORTS = ["ip", "in", "op", "on", "lgp", "lgn", "loadp", "loadn", "vg", "vprg", "vprl", "ghold", "lhold",
         "en", "enb", "vbp", "vbn", "vcm", "vdd", "vss"]

# metal2 columns of the bias and control nets from the rows outwards
COLUMNS = ["vcm", "vprl", "lhold", "vg", "vprg", "ghold", "en", "enb", "vbn", "vbp", "vdd", "vss"]

# signal nets mirrored about the axis, run up to their pins on metal4 inside the block
SIGNALS = ("op", "on", "lgp", "lgn", "loadp", "loadn")

MIN_ROW_WIDTH = 58.0
CAP_GAP = 2.4
# space between the two divider halves for the gate risers and input strips
DIVIDER_GAP = 11.0
STRIP_OFFSET = 1.0
# top-plate landing beyond the MIM edge, clear of the bottom plate
LANDING_OFFSET = 2.0
LANDING_HALF = 0.85
RISER_WIDTH = 0.4


def centroid_order(count):
    """Slots of two devices of count fingers each: ABBA blocks, ending AB for an odd count."""
    return "ABBA" * (count // 2) + ("AB" if count % 2 else "")


def interleaved(kind, size, count, first, second, source, dummy):
    """Single-finger devices of two sides in centroid order, each side's fingers alternating in direction.

    first and second are (drain, gate) of the two sides; dummy is the device drawn at each end.
    """
    w, l = size
    devices = [dummy]
    used = {"A": 0, "B": 0}
    for letter in centroid_order(count):
        drain, gate = first if letter == "A" else second
        stripes = (drain, source) if used[letter] % 2 == 0 else (source, drain)
        used[letter] += 1
        devices.append(RowDevice(kind, w, l, stripes, gate))
    devices.append(dummy)
    return devices


def split(total, most):
    """Near-equal parts of total, none over most."""
    parts = max(1, math.ceil(total / most))
    return [total // parts + (1 if index < total % parts else 0) for index in range(parts)]


def fingers_in(width, l, dummies=0):
    """Fingers of length l that fit a row group of the given width."""
    inner = width - 2.0 - 2 * 0.34 + 0.38
    return max(1, int(inner / (l + 0.38))) - dummies


def place_cap(cell, side, x, y, landing_x, landing_y, bottom_x=None, bottom_y=None):
    """A cap_cmim with its top plate tabbed out to a metal4 landing and, where asked, a metal4 pad on its bottom plate."""
    plate, bottom = place_mim(cell, side, x, y)
    landing = box(landing_x - LANDING_HALF, landing_y - LANDING_HALF, landing_x + LANDING_HALF, landing_y + LANDING_HALF)
    if landing_y > plate.top:
        rect(cell, "TopMetal1", (landing.left, plate.top - 2.0, landing.right, landing.top))
    else:
        rect(cell, "TopMetal1", (landing.left, landing.bottom, landing.right, plate.bottom + 2.0))
    via_stack(cell, "Metal4", "TopMetal1", landing)
    pad = None
    if bottom_x is not None:
        pad = via_stack(cell, "Metal4", "Metal5", box(bottom_x - 0.25, bottom_y - 0.25, bottom_x + 0.25, bottom_y + 0.25))
    return plate, bottom, landing, pad


def riser(cell, x, y_from, tracks):
    """A metal4 riser at x from y_from to each metal3 track of a net ([level, x1, x2]), which it stretches."""
    levels = []
    for track in tracks:
        track[1] = min(track[1], x)
        track[2] = max(track[2], x)
        cut(cell, "Metal3", "Metal4", x, track[0], RISER_WIDTH)
        levels.append(track[0])
    vline(cell, "Metal4", x, min(levels + [y_from]), max(levels + [y_from]), RISER_WIDTH)


def above(tracks, y):
    """The lowest track of a net over y."""
    return min((track for track in tracks if track[0] > y), key=lambda track: track[0])


def draw_tracks(cell, tracks):
    for level, x1, x2 in tracks:
        rect(cell, "Metal3", (x1 - 0.15, level - 0.15, x2 + 0.15, level + 0.15))


def draw_vga_stage(layout, name="vga_stage", scale=1, rail=8.7, labelled=False):
    cell = layout.create_cell(name)
    root = math.sqrt(scale)
    pair = VGA_STAGE_SIZES["pair"]
    load = VGA_STAGE_SIZES["load"]
    wt, lt = VGA_STAGE_SIZES["tail"]
    ws, ls = VGA_STAGE_SIZES["source"]
    wq, lq = VGA_STAGE_SIZES["pseudo"]
    wh, lh = VGA_STAGE_SIZES["hold"]
    wf, lf = VGA_STAGE_SIZES["follower"]

    # the widest matched rows set the width of every row
    pair_devices = interleaved("nmos", pair, 5 * scale, ("on", "gp"), ("op", "gn"), "tail",
                               RowDevice("nmos", pair[0], pair[1], ("vss", "vss"), "vss"))
    load_devices = interleaved("pmos", load, 5 * scale, ("op", "loadp"), ("on", "loadn"), "vl",
                               RowDevice("pmos", load[0], load[1], ("vl", "vl"), "vl"))
    load_devices = ([RowDevice("pmos", wf, lf, ("vss", "vl"), "vcm")] + load_devices
                    + [RowDevice("pmos", wf, lf, ("vl", "vss"), "vcm")])
    width = max(group_width(pair_devices), group_width(load_devices), MIN_ROW_WIDTH)
    centre = snap(width / 2)
    rows = DeviceRows(cell)
    lefts = []

    def row(groups, devices, **options):
        rows.x0 = snap(centre - group_width(devices) / 2)
        lefts.append(rows.x0)
        y_tap = rows.y
        level = rows.row(groups, **options)
        rows.right = snap(rows.x0 + group_width(devices))
        return y_tap, level

    # quiet tracks of the signal rows run as far right of the axis as the columns are left of it
    sides = [VGA_STAGE_SIZES["direct"], VGA_STAGE_SIZES["cross"], rail]
    reach = snap(centre + DIVIDER_GAP / 2 + root * sum(sides) + 2 * CAP_GAP + MIM_BOTTOM_ENCLOSURE)

    def shielded(groups, devices, order, **options):
        """A row with its tracks in order and every quiet track run past both ends of its signal tracks."""
        _, level = row(groups, devices, extra=order, order=order, **options)
        for net in order:
            if net not in SIGNALS + ("gp", "gn"):
                rows.stretch(net, max(rows.right, reach), level[net])

    # tail units, the tail switch and the rail clamp beside the first row
    for index, count in enumerate(split(10 * scale, fingers_in(width, lt))):
        devices = [RowDevice("nmos", wt, lt, tuple(["vss", "sink"] * (count // 2 + 1))[:count + 1], "vbn")]
        if index == 0:
            y_tap, level = row([RowGroup("vss", devices)], devices, extra=("tail", "en", "vl", "enb"))
            w, l = VGA_STAGE_SIZES["tail_switch"]
            wo, lo = VGA_STAGE_SIZES["rail_off"]
            short_groups(rows, [RowGroup("vss", [
                RowDevice("nmos", w * scale, l, ("tail", "sink"), "en"),
                RowDevice("nmos", wo, lo, ("vl", "vss"), "enb"),
            ])], y_tap, level)
        else:
            row([RowGroup("vss", devices)], devices)

    # rail sources, the rail switch beside the first row
    stripes = (100 * scale + 20) // 2
    per_row = fingers_in(width, ls, 2) // 2
    for index, count in enumerate(split(stripes, per_row)):
        devices = [unit_row("pmos", ws, ls, ["supply"] * count, "vbp", "vdd")]
        if index == 0:
            y_tap, level = row([RowGroup("vdd", devices, True)], devices, extra=("vl", "enb"))
            w, l = VGA_STAGE_SIZES["source_switch"]
            short_groups(rows, [RowGroup("vdd", [RowDevice("pmos", w * scale, l, ("vl", "supply"), "enb")], True)],
                         y_tap, level)
        else:
            row([RowGroup("vdd", devices, True)], devices)
    y_bias = rows.y

    # gate pseudo-resistors either side of the hold switches
    devices = [
        RowDevice("nmos", wq, lq, ("gp", "prp", "vg"), "vprg"),
        RowDevice("nmos", wh, lh, ("gp", "vg", "gn"), "ghold"),
        RowDevice("nmos", wq, lq, ("vg", "prn", "gn"), "vprg"),
    ]
    shielded([RowGroup("vss", devices)], devices, ("vss", "vprg", "gp", "vg", "gn", "ghold"), internal=("prp", "prn"))

    # input pair in common centroid between dummies
    # gate tracks above the drains, so that the straps of both gates cross both drains
    shielded([RowGroup("vss", pair_devices)], pair_devices, ("on", "tail", "op", "vss", "gp", "vg", "gn", "vbn"))
    gates = {net: rows.tracks.pop(net) for net in ("gp", "gn")}

    # loads in common centroid between the followers, on the vl well
    shielded([RowGroup("vl", load_devices, True)], load_devices, ("op", "vl", "on", "vss", "loadp", "vcm", "loadn", "vbp"))

    # divider pseudo-resistors and shorts, mirrored
    devices = [
        RowDevice("nmos", wh, lh, ("op", "lgp"), "lhold"),
        RowDevice("nmos", wq, lq, ("op", "plp", "lgp"), "vprl"),
        RowDevice("nmos", wq, lq, ("lgn", "pln", "on"), "vprl"),
        RowDevice("nmos", wh, lh, ("lgn", "on"), "lhold"),
    ]
    shielded([RowGroup("vss", devices)], devices, ("op", "vss", "on", "lhold", "lgp", "vprl", "lgn", "vcm"),
             internal=("plp", "pln"))
    top_edge = rows.y
    pins = []
    signals = {net: rows.tracks.pop(net) for net in SIGNALS}

    def tracks_of(net):
        return signals[net] if net in signals else rows.tracks[net]

    def spine(net, x, y_from):
        """A riser on to every track of a signal net and on up to its pin at the top edge."""
        riser(cell, x, y_from, [track for track in signals[net] if track[0] > y_from])
        vline(cell, "Metal4", x, y_from, top_edge, RISER_WIDTH)
        pins.append(Pin(net, "Metal4", box(x - RISER_WIDTH / 2, top_edge - 0.5, x + RISER_WIDTH / 2, top_edge)))

    # caps over the tail and rail rows, whose tracks carry only bias and supply
    # Every riser and input strip climbs clear of the other caps' plates, those of the couplers
    # through the gap between the divider halves.

    # load dividers, the n side the mirror image of the p side
    y_top = snap(y_bias - LANDING_OFFSET - LANDING_HALF - 0.6)
    x = centre + DIVIDER_GAP / 2
    y_low = y_top
    for kind, bottom_p, bottom_n in (("direct", "op", "on"), ("cross", "on", "op"), ("rail", "vl", "vl")):
        side = snap((rail if kind == "rail" else VGA_STAGE_SIZES[kind]) * root, 0.01)
        y_cap = snap(y_top - side)
        for top_net, bottom_net, x_cap, outer in (("lgp", bottom_p, snap(2 * centre - x - side), -1),
                                                  ("lgn", bottom_n, snap(x), 1)):
            # the landing sits on the outer side of each cap, the bottom-plate riser on the inner
            x_land = snap(x_cap + side / 2 + outer * (side / 2 - LANDING_HALF))
            x_bottom = snap(x_cap + side / 2 - outer * (side / 2 - 0.25))
            _, bottom, landing, pad = place_cap(cell, side, x_cap, y_cap, x_land, snap(y_top + LANDING_OFFSET),
                                                x_bottom, snap(y_top + 0.3))
            if kind == "direct":
                # the direct caps' risers go on up as the pins, the load gates' pins between them
                spine(top_net, x_land, landing.center().y)
                spine(bottom_net, x_bottom, pad.center().y)
                gate = "loadp" if top_net == "lgp" else "loadn"
                spine(gate, snap((x_land + x_bottom) / 2), above(signals[gate], landing.top)[0] - 0.1)
            else:
                riser(cell, x_land, landing.center().y, [above(tracks_of(top_net), landing.top)])
                riser(cell, x_bottom, pad.center().y, [above(tracks_of(bottom_net), landing.top)])
            lefts.append(bottom.left)
        x = snap(x + side + CAP_GAP)
        y_low = min(y_low, y_cap)

    # input couplers alike below them, gate risers and input strips through the gap
    side = snap(VGA_STAGE_SIZES["coupler"] * root, 0.01)
    y_cap = snap(y_low - CAP_GAP - side)
    for net, gate, x_cap, outer in (("ip", "gp", centre - CAP_GAP / 2 - side, -1), ("in", "gn", centre + CAP_GAP / 2, 1)):
        x_cap = snap(x_cap)
        x_land = snap(centre + outer * (DIVIDER_GAP / 2 - 0.6 - LANDING_HALF))
        _, bottom, landing, _ = place_cap(cell, side, x_cap, y_cap, x_land, snap(y_cap + side + LANDING_OFFSET))
        riser(cell, x_land, landing.center().y, gates[gate])
        draw_tracks(cell, gates[gate])
        lefts.append(bottom.left)
        x1, x2 = sorted((centre + outer * STRIP_OFFSET, centre + outer * (STRIP_OFFSET + 1.0)))
        rect(cell, "Metal5", (x1, bottom.top - 1.0, x2, top_edge))
        pins.append(Pin(net, "Metal5", box(x1, top_edge - 0.5, x2, top_edge)))
    if y_cap < 0.6:
        raise RuntimeError("the caps do not fit over the bias rows")
    for tracks in signals.values():
        draw_tracks(cell, tracks)

    # pins at the top edge, columns left of everything
    rows.x0 = snap(min(lefts) - 0.5)
    order = [net for net in COLUMNS if net in rows.tracks] + [net for net in rows.tracks if net not in COLUMNS]
    rows.tracks = type(rows.tracks)(list, {net: rows.tracks[net] for net in order})
    pins = rows.finish([net for net in COLUMNS if net in PORTS], top_edge) + pins
    if labelled:
        label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write_cell(draw_vga_stage, "vga_stage")
