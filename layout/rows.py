from collections import defaultdict
from typing import NamedTuple

from kit import (
    CONT_ENCLOSURE, CONT_SIZE, POLY_ENDCAP, Pin, bounds, box, contact_row, gate_contact, place, place_mos,
    rect, shapes, snap, tap, via_pad, via_stack,
)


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

    def row(self, groups, extra=(), internal=(), order=()):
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
        # nets named in order take the lowest tracks, so quiet nets can shield signal nets
        nets = [net for net in order if net in nets] + [net for net in nets if net not in order]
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
