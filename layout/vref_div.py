from kit import Pin, box, label_pins, rect, snap, tap, via_pad, via_stack
from sizes import PERIPHERY_SIZES
from rows import (
    BLOCK_TAP_HEIGHT, STRING_LEVEL_PITCH, STRING_PITCH, join_contacts, mim_top_tab, place_mim, place_rhigh,
)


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
