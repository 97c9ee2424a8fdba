from kit import (
    CUT_SIZE, NTAP_WIDTH, PAD_SIZE, Pin, box, cut, hline, label_pins, place_mos, rect, snap, tap, vline,
)
from sizes import MATCHED_SIZES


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
