from kit import box, label_pins, Pin, rect, snap, tap, via_pad, via_stack, write_cell
from rows import BLOCK_PIN_LENGTH, BLOCK_TAP_HEIGHT, join_contacts, place_mim, place_rhigh


# schematic sizes (um)
LOWPASS_SIZES = {
    "segment": (0.5, 560, 5),   # xenvres1-4, xrefres1-4: w, l, and the bends drawn
    "cap": (53, 53),            # xenvcap1-2, xrefcap1-2
}

# segments left to right, env and ref in common centroid
SEGMENT_ORDER = "ERREERRE"
SEGMENT_GAP = 1.0
# rhigh model constants: bend factor, width loss, and the PCell's leg space and implant margin (um)
RHIGH_KAPPA = 1.85
RHIGH_NARROWING = 0.04
RHIGH_SPACE = 0.18
RHIGH_MARGIN = 0.2
CAP_GAP = 1.6
JUMP_LEVELS = (-0.3, -1.0)
RISER_LEVEL = -2.3
LANDING_LEVEL = -2.1


def riser(cell, contact, y):
    """Metal1 from a resistor contact down to a via onto metal2 at y; returns its x."""
    x = contact.center().x
    rect(cell, "Metal1", (x - 0.15, y, x + 0.15, contact.center().y))
    via_pad(cell, "Metal1", "Metal2", x, y)
    return x


def jump(cell, first, second, level):
    """Join two contacts over the segments between them by a metal2 run."""
    left, right = sorted((first, second), key=lambda item: item.center().x)
    join_contacts(cell, left, right, level)


def draw_lowpass(layout, name="lowpass", labelled=False):
    cell = layout.create_cell(name)
    side = LOWPASS_SIZES["cap"][0]
    pitch = snap(side + CAP_GAP)

    # env caps in the left column, ref caps in the right, on one ground plate
    plates = {}
    for column, net in enumerate(("ENVF", "REFF")):
        for level in range(2):
            plates.setdefault(net, []).append(place_mim(cell, side, column * pitch, level * pitch)[0])
    rect(cell, "Metal5", (-0.6, -0.6, pitch + side + 0.6, pitch + side + 0.6))
    for lower, upper in plates.values():
        rect(cell, "TopMetal1", (lower.left, lower.top - 1.0, lower.right, upper.bottom + 1.0))

    # folded segments under the caps, both contacts of each at the bottom
    w, l, bends = LOWPASS_SIZES["segment"]
    # legs sized so that the kit's model of the folded segment gives the straight one's
    # length; Magic reports about 1.2 um a bend more, still within the LVS tolerance
    bend = 2 / RHIGH_KAPPA * (w - RHIGH_NARROWING) + RHIGH_SPACE
    leg = snap((l - bends * bend) / (bends + 1))
    width = (bends + 1) * w + bends * RHIGH_SPACE + 2 * RHIGH_MARGIN
    step = snap(width + SEGMENT_GAP)
    x_start = snap(pitch - CAP_GAP / 2 - (len(SEGMENT_ORDER) * step - SEGMENT_GAP) / 2 + RHIGH_MARGIN)
    segments = [place_rhigh(cell, w, leg, bends, snap(x_start + index * step), 1.0)
                for index in range(len(SEGMENT_ORDER))]

    # env enters on the right and leaves on the left, ref the other way round
    # contacts of a segment: 0 left, 1 right
    env = [segments[7], segments[4], segments[3], segments[0]]
    ref = [segments[1], segments[2], segments[5], segments[6]]
    jump(cell, env[0][0], env[1][1], JUMP_LEVELS[0])
    join_contacts(cell, env[2][1], env[1][0])
    jump(cell, env[2][0], env[3][1], JUMP_LEVELS[0])
    join_contacts(cell, ref[0][1], ref[1][0])
    jump(cell, ref[1][1], ref[2][0], JUMP_LEVELS[1])
    join_contacts(cell, ref[2][1], ref[3][0])

    # filtered outputs through landings under the plates' lower edge
    y_tap = snap(RISER_LEVEL - 0.5 - BLOCK_TAP_HEIGHT)
    edge = snap(y_tap - 0.6)
    pins = []
    x_end = x_start + len(SEGMENT_ORDER) * step
    for net, plate, contact, x_land in (("ENVF", plates["ENVF"][0], env[3][0], snap(x_start - 4.0)),
                                        ("REFF", plates["REFF"][0], ref[3][1], snap(x_end + 3.0))):
        landing = box(x_land - 0.85, LANDING_LEVEL - 0.85, x_land + 0.85, LANDING_LEVEL + 0.85)
        rect(cell, "TopMetal1", (landing.left, landing.bottom, landing.right, plate.bottom + 2.0))
        via_stack(cell, "Metal2", "TopMetal1", landing)
        # metal3, as the ref run passes over the env pin
        x = contact.center().x
        rect(cell, "Metal1", (x - 0.15, RISER_LEVEL, x + 0.15, contact.center().y))
        via_pad(cell, "Metal1", "Metal3", x, RISER_LEVEL)
        rect(cell, "Metal3", (min(x, x_land) - 0.15, RISER_LEVEL - 0.15, max(x, x_land) + 0.15, RISER_LEVEL + 0.15))
        rect(cell, "Metal2", (x_land - 0.15, edge, x_land + 0.15, landing.bottom + 0.1))
        pins.append(Pin(net, "Metal2", box(x_land - 0.15, edge, x_land + 0.15, edge + BLOCK_PIN_LENGTH)))
    for net, contact in (("ENV", env[0][1]), ("REF", ref[0][0])):
        x = riser(cell, contact, RISER_LEVEL)
        rect(cell, "Metal2", (x - 0.15, edge, x + 0.15, RISER_LEVEL))
        pins.append(Pin(net, "Metal2", box(x - 0.15, edge, x + 0.15, edge + BLOCK_PIN_LENGTH)))

    # substrate strip under the segments, tied to the ground plate at the left
    strip = tap(cell, "ptap1", 1.0, y_tap, w=snap(2 * pitch - 2.0), l=BLOCK_TAP_HEIGHT)
    x_ground = 3.0
    via_stack(cell, "Metal1", "Metal5", box(x_ground - 1.0, -0.5, x_ground + 1.0, 1.5))
    rect(cell, "Metal1", (x_ground - 1.0, strip.bottom, x_ground + 1.0, -0.4))
    rect(cell, "Metal2", (x_ground - 0.15, edge, x_ground + 0.15, -0.4))
    pins.append(Pin("VSS", "Metal2", box(x_ground - 0.15, edge, x_ground + 0.15, edge + BLOCK_PIN_LENGTH)))
    if labelled:
        label_pins(cell, pins)
    return cell, pins


if __name__ == "__main__":
    write_cell(draw_lowpass, "lowpass")
