from collections import defaultdict

import klayout.db as db

from kit import bounds, label_pins, place, place_mos, rect, shapes, snap, tap, via_pad, write_cell
from rows import (
    BLOCK_DEVICE_GAP, BLOCK_GROUP_GAP, BLOCK_STRAP_WIDTH, BLOCK_TAP_GAP, BLOCK_TAP_HEIGHT, BLOCK_TAP_MARGIN, BLOCK_TRACK_WIDTH,
    DeviceRows, RowDevice, RowGroup,
)


# schematic sizes (um): w of one instance and l, with ng where a device has fingers, resistors with their bends
COMPARATOR_SIZES = {
    "reference": (2, 40),       # xref1-4, xnfeed
    "bias_n": (0.5, 40),        # xndiode, xsmallsink, xtail1-2, xsink
    "unit": (0.5, 20),          # xsmall1-22, xsourcee1-33, xsourcer1-33, xsteer, xdiode1-21, xout1-26
    "follower": (10, 10, 2),    # xfollowe, xfollowr
    "pair": (10, 40),           # xpaire, xpairr
    "offset": (0.5, 120, 0),    # xoffset
    "gain": (1, 2),             # xgain
    "schmitt": (0.3, 0.5),      # xschmittp1-2, xschmittn1-2
    "switch": (0.3, 0.13),      # xtoref, xtoenv, xschmittp3, xschmittn3, xlatchp, xlatchn
    "nor_p": (1, 0.13),         # xnorp1-2
    "nor_n": (0.3, 0.13),       # xnorn1-2
}

# drain stripes of the ratio mirror rows, bottom to top, out1 in the middle of every row; the third row
# starts with the odd diode unit
RATIO_ROWS = (
    (None, ("diode", "out1", "out1", "diode")),
    (None, ("diode", "out1", "out1", "diode")),
    ("diode", ("out1", "out1", "out1")),
    (None, ("diode", "out1", "out1", "diode")),
    (None, ("diode", "out1", "out1", "diode")),
    (None, ("diode", "out1", "out1", "diode")),
)

# stripe centres of the kit's MOS PCells: the first beyond the Activ edge, then one every l plus this
STRIPE_OFFSET = 0.15
STRIPE_EXTRA = 0.38

# drain stripes of the shifter source rows, bottom to top
SOURCE_PATTERN = ("shifte", "shiftr", "shiftr", "shifte", "shifte", "shiftr")
SOURCE_MIRRORED = ("shiftr", "shifte", "shifte", "shiftr", "shiftr", "shifte")

PORTS = ["ENVF", "REFF", "DOUT", "RST", "IB", "VDDH", "VDD", "VSS"]

# metal2 columns from the rows outwards; the inputs and shifter outputs sit between quiet nets, away from
# the logic, and out1 and diode have spines of their own over the ratio mirror
COLUMNS = ["DOUT", "RST", "VDD", "VSS", "ENVF", "IB", "REFF", "VDDH",
           "shifte", "small", "shiftr", "nbias", "tail", "follower"]


def chain(kind, size, drains, gate, tie, left=None, right=None):
    """A unit chain: every drain stripe between two tie stripes carries two units.

    A net given as left or right carries one unit at that end, beside a dummy tied to the same net,
    which is how an odd count of units stays in one chain.
    """
    w, l = size
    stripes = [left, left, tie] if left else [tie, tie]
    for net in drains:
        stripes += [net, tie]
    stripes += [right, right] if right else [tie]
    return RowDevice(kind, w, l, tuple(stripes), gate, True)


def short_groups(rows, groups, y_tap, level):
    """Short-gate devices right of a row, on its tracks (level), every other stripe pad dropped below the device.

    DeviceRows puts every pad of a row at one height, which leaves too little space between the pads
    of a finger under 0.5 um whose two stripes are both routed; such devices are drawn here instead.
    """
    cell = rows.cell
    y_device = y_tap + BLOCK_TAP_HEIGHT + BLOCK_TAP_GAP
    y_low = snap(y_device - 0.46)
    x = rows.right + BLOCK_GROUP_GAP
    for group in groups:
        x_group = x
        x += BLOCK_TAP_MARGIN
        heights = []
        terminals = []
        for device in group.devices:
            ng = len(device.stripes) - 1
            mos = place_mos(cell, device.kind, round(device.w * ng, 4), device.l, ng, x, y_device, gate=None)
            active = bounds(mos.instance, "Activ")
            bar = rows.side_gate(active, mos.gates)
            heights.append(mos.active.top)
            for index, (stripe, net) in enumerate(zip(mos.sd, device.stripes)):
                if net == group.tap:
                    rect(cell, "Metal1", (stripe.left, y_tap + BLOCK_TAP_HEIGHT / 2, stripe.right, stripe.bottom + 0.05))
                elif index % 2:
                    rect(cell, "Metal1", (stripe.left, y_low, stripe.right, stripe.bottom + 0.05))
                    terminals.append((net, stripe.center().x, y_low))
                else:
                    terminals.append((net, stripe.center().x, stripe.center().y))
            terminals.append((device.gate, bar.center().x, bar.center().y))
            x = bar.right + BLOCK_DEVICE_GAP + 0.2
        x_end = x - BLOCK_DEVICE_GAP + BLOCK_TAP_MARGIN
        strip = tap(cell, "ntap1" if group.well else "ptap1", x_group, y_tap, w=snap(x_end - x_group), l=BLOCK_TAP_HEIGHT)
        terminals.append((group.tap, x_group + 0.5, strip.center().y))
        if group.well:
            rect(cell, "NWell", (x_group - 0.3, y_tap - 0.3, x_end + 0.3, max(heights) + 0.31))
            rect(cell, "pSD", (x_group + BLOCK_TAP_MARGIN - 0.18, y_device - 0.3, x_end - BLOCK_TAP_MARGIN + 0.18, max(heights) + 0.3))
        for net, x_pad, y_pad in terminals:
            via_pad(cell, "Metal1", "Metal2", x_pad, y_pad)
            rect(cell, "Metal2", (x_pad - BLOCK_STRAP_WIDTH / 2, y_pad, x_pad + BLOCK_STRAP_WIDTH / 2, level[net]))
            via_pad(cell, "Metal2", "Metal3", x_pad, level[net])
            rows.stretch(net, x_pad, level[net])
        x = x_end + BLOCK_GROUP_GAP
        rows.right = max(rows.right, x_end)


def place_offset(rows, x, y, level, nets):
    """The trip offset resistor lying along a row at x, y, its ends strapped up to the tracks of nets."""
    cell = rows.cell
    w, l, bends = COMPARATOR_SIZES["offset"]
    instance = place(cell, "rhigh", {"w": f"{w}u", "l": f"{l}u", "b": str(bends)}, 0, 0, rotation=90)
    outline = instance.dbbox()
    instance.dcplx_trans = db.DCplxTrans(x - outline.left, y - outline.bottom) * instance.dcplx_trans
    contacts = sorted(shapes(instance, "Metal1"), key=lambda item: item.center().x)
    for contact, net in zip(contacts, nets):
        x_pad, y_pad = contact.center().x, contact.center().y
        via_pad(cell, "Metal1", "Metal2", x_pad, y_pad)
        rect(cell, "Metal2", (x_pad - BLOCK_STRAP_WIDTH / 2, y_pad, x_pad + BLOCK_STRAP_WIDTH / 2, level[net]))
        via_pad(cell, "Metal2", "Metal3", x_pad, level[net])
        rows.stretch(net, x_pad, level[net])
    rows.right = max(rows.right, instance.dbbox().right)


def spine(rows, net, x):
    """Take a net's tracks off the columns: each runs to a Metal2 spine at x, which joins them all."""
    cell = rows.cell
    tracks = rows.tracks.pop(net)
    for level, x1, x2 in tracks:
        x1, x2 = min(x1, x), max(x2, x)
        rect(cell, "Metal3", (x1 - BLOCK_TRACK_WIDTH / 2, level - BLOCK_TRACK_WIDTH / 2, x2 + BLOCK_TRACK_WIDTH / 2, level + BLOCK_TRACK_WIDTH / 2))
        via_pad(cell, "Metal2", "Metal3", x, level)
    levels = [level for level, _, _ in tracks]
    return rect(cell, "Metal2", (x - BLOCK_TRACK_WIDTH / 2, min(levels), x + BLOCK_TRACK_WIDTH / 2, max(levels)))


def ratio_row(rows, left, drains, x_spine):
    """One row of the ratio mirror with its out1 stripes run on Metal4 over the devices to the spine.

    The out1 stripes get no track: a track in the channel would run beside the diode track, and out1 is
    the node of least current in the comparator. Metal4 keeps the runs far from the diode gates below.
    """
    unit = COMPARATOR_SIZES["unit"]
    y_pad = snap(rows.y + BLOCK_TAP_HEIGHT + BLOCK_TAP_GAP + unit[0] / 2)
    device = chain("pmos", unit, drains, "diode", "VDDH", left=left)
    rows.row([RowGroup("VDDH", [device], True)], internal=("out1",))
    for index, net in enumerate(device.stripes):
        if net != "out1":
            continue
        x = snap(rows.x0 + BLOCK_TAP_MARGIN + STRIPE_OFFSET + index * (unit[1] + STRIPE_EXTRA))
        via_pad(rows.cell, "Metal1", "Metal4", x, y_pad)
        if x != x_spine:
            via_pad(rows.cell, "Metal2", "Metal4", x_spine, y_pad)
            rect(rows.cell, "Metal4", (min(x, x_spine), y_pad - BLOCK_STRAP_WIDTH / 2, max(x, x_spine), y_pad + BLOCK_STRAP_WIDTH / 2))


def draw_comparator(layout, name="comparator", labelled=False):
    cell = layout.create_cell(name)
    unit = COMPARATOR_SIZES["unit"]
    bias = COMPARATOR_SIZES["bias_n"]
    rows = DeviceRows(cell)

    # nbias line: diode, small-unit sink and tail in one chain
    rows.row([RowGroup("VSS", [chain("nmos", bias, ["tail"], "nbias", "VSS", left="nbias", right="small")])])

    # input pair BAAB between dummies, its out1 drains meeting in the middle, beside the followers
    w, l = COMPARATOR_SIZES["pair"]
    half = w / 2
    dummy = RowDevice("nmos", half, l, ("VSS", "VSS"), "VSS")
    wf, lf, ng = COMPARATOR_SIZES["follower"]
    rows.row([
        RowGroup("shifte", [RowDevice("pmos", wf / ng, lf, ("shifte", "VSS", "shifte"), "ENVF")], True),
        RowGroup("follower", [RowDevice("pmos", wf / ng, lf, ("follower", "VSS", "follower"), "REFF")], True),
        RowGroup("VSS", [
            dummy,
            RowDevice("nmos", half, l, ("diode", "tail"), "shiftr"),
            RowDevice("nmos", half, l, ("tail", "out1"), "shifte"),
            RowDevice("nmos", half, l, ("out1", "tail"), "shifte"),
            RowDevice("nmos", half, l, ("tail", "diode"), "shiftr"),
            dummy,
        ]),
    ])
    x_out1 = rows.tracks["out1"][-1][1]

    # ratio mirror in common centroid over the pair, out1 on a spine over the sixth stripe of every
    # row and diode on one beside the tenth
    pitch = unit[1] + STRIPE_EXTRA
    x0 = rows.x0
    rows.x0 = snap(x_out1 - BLOCK_TAP_MARGIN - STRIPE_OFFSET - 5 * pitch)
    x_diode = snap(x_out1 + 4 * pitch - 0.6)
    for left, drains in RATIO_ROWS:
        ratio_row(rows, left, drains, x_out1)

    # second stage, schmitt trigger, steering and the output gate, the gain device's gate on the spine
    ws, ls = COMPARATOR_SIZES["schmitt"]
    wk, lk = COMPARATOR_SIZES["switch"]
    wg, lg = COMPARATOR_SIZES["gain"]
    wp, lp = COMPARATOR_SIZES["nor_p"]
    wn, ln = COMPARATOR_SIZES["nor_n"]
    rows.x0 = snap(x_out1 - BLOCK_TAP_MARGIN - STRIPE_OFFSET - (lg + STRIPE_EXTRA) / 2)
    # short_groups starts right of the widest row so far, so this row counts from its own start
    right = rows.right
    rows.right = rows.x0
    y_tap = rows.y
    level = rows.row([
        RowGroup("VDDH", [
            RowDevice("pmos", wg, lg, ("VDDH", "decision"), "out1"),
            RowDevice("pmos", wk, lk, ("latch", "VDDH"), "decisionb"),
            RowDevice("pmos", unit[0], unit[1], ("VDDH", "steer"), "small"),
        ], True),
        RowGroup("VSS", [
            RowDevice("nmos", bias[0], bias[1], ("VSS", "decision"), "nbias"),
            RowDevice("nmos", wk, lk, ("latch", "VSS"), "decisionb"),
            RowDevice("nmos", wn, ln, ("DOUT", "VSS"), "decisionb"),
            RowDevice("nmos", wn, ln, ("VSS", "DOUT"), "RST"),
        ]),
    ], extra=("nor_mid", "schmittp", "schmittn", "VDD", "shifte", "follower", "shiftr"))
    short_groups(rows, [
        RowGroup("VDDH", [
            RowDevice("pmos", ws, ls, ("VDDH", "schmittp", "decisionb"), "decision"),
            RowDevice("pmos", wk, lk, ("schmittp", "VSS"), "decisionb"),
            RowDevice("pmos", wk, lk, ("follower", "steer"), "latch"),
            RowDevice("pmos", wk, lk, ("steer", "shifte"), "decisionb"),
        ], True),
        RowGroup("VSS", [
            RowDevice("nmos", ws, ls, ("VSS", "schmittn", "decisionb"), "decision"),
            RowDevice("nmos", wk, lk, ("schmittn", "VDDH"), "decisionb"),
        ]),
        RowGroup("VDD", [
            RowDevice("pmos", wp, lp, ("VDD", "nor_mid"), "RST"),
            RowDevice("pmos", wp, lp, ("nor_mid", "DOUT"), "decisionb"),
        ], True),
    ], y_tap, level)
    rows.x0 = x0
    rows.right = max(right, rows.right)

    # trip offset in the same row, left of the logic
    place_offset(rows, snap(x0 + 3.0), snap(y_tap + BLOCK_TAP_HEIGHT + BLOCK_TAP_GAP), level, ("shiftr", "follower"))

    # out1 and diode spines
    spine(rows, "out1", x_out1)
    spine(rows, "diode", x_diode)

    # reference units, the nbias feed at the odd end
    rows.row([RowGroup("VDDH", [
        chain("pmos", COMPARATOR_SIZES["reference"], ["IB", "IB"], "IB", "VDDH", left="nbias"),
    ], True)])

    # shifter sources interleaved, the odd unit of each side at the ends of the middle row
    for pattern in (SOURCE_PATTERN, SOURCE_MIRRORED, SOURCE_PATTERN):
        rows.row([RowGroup("VDDH", [chain("pmos", unit, pattern, "small", "VDDH")], True)])
    rows.row([RowGroup("VDDH", [
        chain("pmos", unit, ["shifte", "shiftr"], "small", "VDDH", left="shiftr", right="shifte"),
        chain("pmos", unit, ["small"] * 2, "small", "VDDH"),
    ], True)])
    for pattern in (SOURCE_MIRRORED, SOURCE_PATTERN):
        rows.row([RowGroup("VDDH", [chain("pmos", unit, pattern, "small", "VDDH")], True)])

    # small units
    rows.row([RowGroup("VDDH", [chain("pmos", unit, ["small"] * 6, "small", "VDDH")], True)])
    rows.row([RowGroup("VDDH", [chain("pmos", unit, ["small"] * 3, "small", "VDDH")], True)])

    # finish gives columns in the order of the track table, so the table is put in column order first
    order = [net for net in COLUMNS if net in rows.tracks] + [net for net in rows.tracks if net not in COLUMNS]
    rows.tracks = defaultdict(list, {net: rows.tracks[net] for net in order})
    pins = rows.finish(COLUMNS[:8])
    if labelled:
        label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write_cell(draw_comparator, "comparator")
