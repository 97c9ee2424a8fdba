import os
import sys

from kit import (
    LAYERS, Pin, box, cut, hline, label, layer, move_pins, new_layout, place_cell, snap, stretch, vline,
)
from sizes import MATCHED_SIZES
from error_amp import draw_error_amp
from bias import draw_bias, draw_pr_bias
from vref_div import draw_vref_div
from por import draw_por
from core_row import draw_core_row
from cap_array import CAP_CHANNELS, CAP_PITCH, draw_cap_array
from ladder import draw_gate_bias, draw_input_bias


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
