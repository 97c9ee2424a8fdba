from kit import (
    MIM_BOTTOM_ENCLOSURE, Pin, bounds, box, cut, hline, label_once, micron, place, place_cell, rect,
    via_stack,
)
from sizes import MATCHED_SIZES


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
