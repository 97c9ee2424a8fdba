from kit import (
    MIM_BOTTOM_ENCLOSURE, SD_LENGTH, box, contact_row, cut, label_pins, path, Pin, place_mos, rect, snap,
    tap, via_pad, via_stack, vline, write_cell,
)
from rows import (
    BLOCK_DEVICE_GAP, BLOCK_GROUP_GAP, BLOCK_PIN_LENGTH, BLOCK_TAP_GAP, BLOCK_TAP_HEIGHT, BLOCK_TAP_MARGIN,
    BLOCK_TRACK_PITCH, DeviceRows, RowDevice, RowGroup, place_mim, unit_row,
)


# schematic sizes (um): w and l of one instance
ENVELOPE_SIZES = {
    # xreflim1-6, xrefdiode1-2, xsinkfeed, xdetlimp1-3, xdetlimn1-3, xreplimp1-3, xreplimn1-3,
    # xdetp, xdetn, xrepp, xrepn
    "unit": (4, 6),
    "gate_bias": (3, 3),    # xgatebiasp, xgatebiasn, xbiasrep
    "sink": (1, 8),         # xsinkdiode1-6, xbiassink
    "load": (1.4, 90),      # xenvload1-4, xrefload1-4
    "coupler": (18, 18),    # xcouplep, xcouplen
}

# loads from the bottom, dummies on vss at both ends, env and ref in common centroid
LOAD_ORDER = ["VSS", "ENV", "REF", "REF", "ENV", "REF", "ENV", "ENV", "REF", "VSS"]
LOAD_PITCH = 2.3
LOAD_COLUMN_PITCH = 0.8
# diffusion between two fingers in the kit's PCells (um)
SD_INNER = 0.38


def device_width(device):
    """Activ width of a row device in the kit's PCells."""
    fingers = len(device.stripes) - 1
    return fingers * device.l + 2 * SD_LENGTH + (fingers - 1) * SD_INNER


def group_width(devices):
    """Width of a row group, tap margins included."""
    return 2 * BLOCK_TAP_MARGIN + sum(device_width(device) for device in devices) + (len(devices) - 1) * BLOCK_DEVICE_GAP


def load_stack(cell, rows, x, y):
    """Diode loads stacked as long single fingers, drains on the right; returns the stack's extent."""
    w, l = ENVELOPE_SIZES["load"]
    bottom_tap = tap(cell, "ptap1", x - 0.8, y, w=snap(l + 2.6), l=BLOCK_TAP_HEIGHT)
    y_device = snap(y + BLOCK_TAP_HEIGHT + BLOCK_TAP_GAP)
    strips = []
    for index, net in enumerate(LOAD_ORDER):
        mos = place_mos(cell, "nmos", w, l, 1, x, snap(y_device + index * LOAD_PITCH), gate=None)
        strips.append((net, mos))
    top = strips[-1][1].active.top
    top_tap = tap(cell, "ptap1", x - 0.8, snap(top + 0.9), w=snap(l + 2.6), l=BLOCK_TAP_HEIGHT)

    # sources joined on the left to both tap strips
    left = min(mos.sd[0].left for _, mos in strips)
    rect(cell, "Metal1", (left - 0.4, bottom_tap.center().y, left + 0.16, top_tap.center().y))

    # each gate contacted near its drain and tied to it
    columns = {"ENV": snap(strips[0][1].active.right + 1.0)}
    columns["REF"] = snap(columns["ENV"] + LOAD_COLUMN_PITCH)
    spans = {"ENV": [], "REF": []}
    for net, mos in strips:
        finger = mos.gates[0]
        drain = mos.sd[1]
        bar = box(finger.right - 1.0, mos.active.top + 0.18, finger.right - 0.7, mos.active.top + 0.48)
        rect(cell, "GatPoly", (bar.left, finger.top - 0.01, bar.right, bar.bottom + 0.01))
        pad = contact_row(cell, bar, "GatPoly")
        rect(cell, "Metal1", (pad.left, pad.bottom, drain.right, pad.top))
        rect(cell, "Metal1", (drain.left, drain.bottom, drain.right, pad.top))
        y_mid = drain.center().y
        if net == "VSS":
            reach = bottom_tap if y_mid < bottom_tap.top + LOAD_PITCH else top_tap
            rect(cell, "Metal1", (drain.left, min(reach.center().y, drain.bottom), drain.right, max(reach.center().y, pad.top)))
            continue
        x_column = columns[net]
        rect(cell, "Metal1", (drain.left, y_mid - 0.15, x_column, y_mid + 0.15))
        via_pad(cell, "Metal1", "Metal2", x_column, y_mid)
        spans[net].append(y_mid)

    # drain columns up to metal3 runs over the top tap strip, towards the pin columns
    middle = top_tap.center().y
    for net, level in (("ENV", snap(middle - BLOCK_TRACK_PITCH)), ("REF", snap(middle + BLOCK_TRACK_PITCH))):
        vline(cell, "Metal2", columns[net], min(spans[net]), level, 0.3)
        via_pad(cell, "Metal2", "Metal3", columns[net], level)
        rows.attach(net, columns[net], level)
    via_pad(cell, "Metal1", "Metal3", left - 0.12, middle)
    rows.attach("VSS", left - 0.12, middle)
    return box(x - 0.8, y, columns["REF"] + 0.2, top_tap.top)


def load_stack_height():
    w = ENVELOPE_SIZES["load"][0]
    return snap(2 * BLOCK_TAP_HEIGHT + BLOCK_TAP_GAP + (len(LOAD_ORDER) - 1) * LOAD_PITCH + w + 0.9)


def coupler(cell, x, y, inner):
    """A cap_cmim at x, y with its top plate run up to a metal4 landing above it, inner um right of x."""
    side = ENVELOPE_SIZES["coupler"][0]
    plate, bottom = place_mim(cell, side, x, y)
    x_land = snap(x + inner)
    y_land = snap(bottom.top + 1.2)
    landing = box(x_land - 0.85, y_land - 0.85, x_land + 0.85, y_land + 0.85)
    rect(cell, "TopMetal1", (landing.left, plate.top - 2.0, landing.right, landing.top))
    via_stack(cell, "Metal4", "TopMetal1", landing)
    return bottom, landing


def draw_envelope(layout, name="envelope", labelled=False):
    cell = layout.create_cell(name)
    wu, lu = ENVELOPE_SIZES["unit"]
    wb, lb = ENVELOPE_SIZES["gate_bias"]
    ws, ls = ENVELOPE_SIZES["sink"]
    rows = DeviceRows(cell, 0.0, snap(load_stack_height() + 1.0))

    # replica sink, six diodes and the one-sixth copy
    rows.row([RowGroup("VSS", [
        RowDevice("nmos", ws, ls, ("VSS", "VSS") + ("sinkgate", "VSS") * 3 + ("VSS",), "sinkgate", True),
        RowDevice("nmos", ws, ls, ("biasgate", "VSS"), "sinkgate"),
    ])])

    # detector and replica units mirrored about the row centre: dummy, det, rep, rep, det, dummy
    dummy = RowDevice("pmos", wu, lu, ("VDD", "VDD"), "VDD")
    matched = [dummy]
    for half in ("p", "n"):
        units = [
            RowDevice("pmos", wu, lu, ("VDD", f"dettop{half}", "VDD", f"dettop{half}"), "IB"),
            RowDevice("pmos", wu, lu, (f"dettop{half}", "ENV"), f"gate{half}"),
            RowDevice("pmos", wu, lu, ("VDD", f"reptop{half}", "VDD", f"reptop{half}"), "IB"),
            RowDevice("pmos", wu, lu, (f"reptop{half}", "REF"), "IB"),
        ]
        if half == "n":
            units = [unit._replace(stripes=unit.stripes[::-1]) for unit in reversed(units)]
        matched += units
    matched.append(dummy)
    centre = snap(rows.x0 + group_width(matched) / 2)
    rows.row([RowGroup("VDD", matched, True)])
    y_gap = snap(rows.y - 0.25)

    # reference limiters and diodes either side of the gate bias, in its own well on ib
    # The row starts where the gate bias lands on the pair's axis, so both gate nodes see the
    # same wiring. Each gate bias device is two fingers of half its width around the replica.
    reference = [RowDevice("pmos", wu, lu, ("VDD", "VDD", "reftop", "IB", "reftop", "VDD", "VDD"), "IB", True)]
    gate_bias = unit_row("pmos", wb / 2, lb, ["gatep", "biasgate", "gaten"], "biasgate", "IB")
    rows.x0 = snap(centre - group_width(reference) - BLOCK_GROUP_GAP - BLOCK_TAP_MARGIN - device_width(gate_bias) / 2)
    rows.row([
        RowGroup("VDD", reference, True),
        RowGroup("IB", [gate_bias], True),
        RowGroup("VDD", [RowDevice("pmos", wu, lu, ("VDD", "VDD") + ("reftop", "VDD") * 2 + ("VDD",), "IB", True),
                         RowDevice("pmos", wu, lu, ("sinkgate", "VDD"), "IB")], True),
    ])

    # loads centred under the pair, couplers either side of them
    l = ENVELOPE_SIZES["load"][1]
    stack = load_stack(cell, rows, snap(centre - l / 2 - SD_LENGTH), 0.0)
    side = ENVELOPE_SIZES["coupler"][0]
    offset = snap(max(stack.right - centre, centre - stack.left) + 1.0 + MIM_BOTTOM_ENCLOSURE)
    y_cap = 1.2
    # the gate nodes get no pin column, a metal4 drop from each coupler joins their tracks
    gates = {net: rows.tracks.pop(net) for net in ("gatep", "gaten")}
    top_edge = rows.y
    pins = []
    edges = []
    for net, source, x_cap, inner in (("gatep", "VP", centre - offset - side, side - 1.5),
                                      ("gaten", "VN", centre + offset, 1.5)):
        bottom, landing = coupler(cell, snap(x_cap), y_cap, inner)
        edges.append(bottom)
        # the drop meets the detector gate on its way up to the gate bias
        (level_pair, x_pair, _), (level_bias, x_bias, _) = gates[net]
        for level, x in ((level_pair, x_pair), (level_bias, x_bias)):
            rect(cell, "Metal3", (x - 0.15, level - 0.15, x + 0.15, level + 0.15))
            cut(cell, "Metal3", "Metal4", x, level, 0.4)
        y = landing.center().y
        points = [(landing.center().x, y), (x_pair, y), (x_pair, y_gap), (x_bias, y_gap), (x_bias, level_bias)]
        path(cell, "Metal4", points, 0.4)
        # bottom plate up the outer edge to its pin
        x1, x2 = (bottom.left, bottom.left + 1.0) if net == "gatep" else (bottom.right - 1.0, bottom.right)
        rect(cell, "Metal5", (x1, bottom.bottom, x2, top_edge))
        pins.append(Pin(source, "Metal5", box(x1, top_edge - BLOCK_PIN_LENGTH, x2, top_edge)))
    if abs(edges[0].left + edges[1].right - 2 * centre) > 0.011:
        raise RuntimeError("the couplers are not symmetric about the detector pair")

    # pin columns left of the coupler
    rows.x0 = min(rows.x0, snap(edges[0].left - 0.5))
    pins = rows.finish(["ENV", "REF", "IB", "VDD", "VSS"], top_edge) + pins
    if labelled:
        label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write_cell(draw_envelope, "envelope")
