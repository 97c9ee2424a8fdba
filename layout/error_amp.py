from kit import Pin, box, label_pins, rect, snap
from sizes import PERIPHERY_SIZES
from rows import BLOCK_PIN_LENGTH, DeviceRows, RowDevice, RowGroup, mim_top_tab, place_mim, unit_row


def draw_error_amp(layout, name="error_amp_int", labelled=False):
    cell = layout.create_cell(name)
    wp, lp = PERIPHERY_SIZES["ea_unit_p"]
    wn, ln = PERIPHERY_SIZES["ea_unit_n"]
    ws, ls = PERIPHERY_SIZES["ea_stack"]
    wc, lc = PERIPHERY_SIZES["ea_cascode_n"]
    wm, lm = PERIPHERY_SIZES["ea_mirror"]
    wq, lq = PERIPHERY_SIZES["ea_cascode_p"]
    wi, li = PERIPHERY_SIZES["ea_input"]
    rows = DeviceRows(cell)

    # nmos: folding sinks in common centroid, then the bias stack and cascodes
    rows.row([RowGroup("VSS", [unit_row("nmos", wn, ln, ["fold_a", "fold_b", "fold_b", "fold_a"], "vbn", "VSS")])])
    rows.row([RowGroup("VSS", [
        RowDevice("nmos", wn, ln, ("vcp", "vcp", "VSS", "vbn", "vbn"), "vbn", True),
        RowDevice("nmos", wc, lc, ("fold_a", "mirror"), "vcn"),
        RowDevice("nmos", wc, lc, ("fold_b", "NW"), "vcn"),
    ])])
    rows.row([RowGroup("VSS", [RowDevice("nmos", ws, ls, ("vcn", "stack1", "stack2", "stack3", "vbn"), "vcn")])])

    # pmos on vddh: reference, tail and stack bias units on one gate line
    rows.row([RowGroup("VDDH", [unit_row("pmos", wp, lp, ["IB", "tail", "tail", "IB"], "IB", "VDDH")], True)])
    rows.row([RowGroup("VDDH", [RowDevice("pmos", wp, lp, ("vcn", "vcn", "VDDH", "IB", "VDDH", "IB", "VDDH", "IB", "VDDH", "tail", "tail"), "IB", True)], True)])

    # cascoded mirror beside the input pair in its own well
    half = wi / 4
    pair = [RowDevice("pmos", half, li, ("tail", drain, "tail"), gate)
            for drain, gate in (("fold_a", "OUT"), ("fold_b", "VREF"), ("fold_b", "VREF"), ("fold_a", "OUT"))]
    dummy = RowDevice("pmos", half, li, ("tail", "tail"), "tail")
    level = rows.row([
        RowGroup("VDDH", [
            RowDevice("pmos", wm, lm, ("top_a", "VDDH", "top_b"), "mirror"),
            RowDevice("pmos", wm, lm, ("VDDH", "vcp"), "vcp"),
            RowDevice("pmos", wq, lq, ("top_a", "mirror"), "vcp"),
            RowDevice("pmos", wq, lq, ("top_b", "NW"), "vcp"),
        ], True),
        RowGroup("tail", [dummy] + pair + [dummy], True),
    ])

    # integrator beside the rows, bottom plate on vdd
    side = PERIPHERY_SIZES["ea_integrator"][0]
    x_cap = snap(rows.right + 6.0)
    top_edge = max(rows.y, side + 1.0)
    plate, bottom = place_mim(cell, side, x_cap, top_edge - side - 0.6)
    y_tab = level["NW"]
    landing = mim_top_tab(cell, plate, x_cap - 2.5, y_tab)
    rows.stretch("NW", landing.center().x, y_tab)
    rect(cell, "Metal5", (bottom.left + 2, bottom.top - 0.01, bottom.left + 12, top_edge))
    pins = rows.finish(["OUT", "VREF", "NW", "IB", "VDDH", "VSS"], top_edge)
    pins.append(Pin("VDD", "Metal5", box(bottom.left + 2, top_edge - BLOCK_PIN_LENGTH, bottom.left + 12, top_edge)))
    if labelled:
        label_pins(cell, pins)
    return cell, pins
