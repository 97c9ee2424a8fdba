from kit import label_pins, rect, snap, tap, via_pad
from sizes import PERIPHERY_SIZES
from rows import (
    BLOCK_TAP_HEIGHT, DeviceRows, RowDevice, RowGroup, join_contacts, mim_top_tab, place_mim, place_rhigh,
)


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
