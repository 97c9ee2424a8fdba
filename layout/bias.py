from kit import label_pins, snap
from sizes import PERIPHERY_SIZES, finger_size
from rows import DeviceRows, RowDevice, RowGroup, cap_tabs, unit_row


def draw_bias(layout, name="bias_core", labelled=False):
    cell = layout.create_cell(name)
    wu, lu = PERIPHERY_SIZES["bias_unit"]
    wi, li = finger_size("bias_cascode_in")
    wm, lm = finger_size("bias_cascode_mirror")
    wc, lc = PERIPHERY_SIZES["bias_cascode"]
    wb, lb = PERIPHERY_SIZES["bias_servo_bias"]
    wp, lp = PERIPHERY_SIZES["bias_servo_pair"]
    wl, ll = PERIPHERY_SIZES["bias_servo_load"]
    rows = DeviceRows(cell)

    # tenfold mirror: input diodes in the two middle rows, sinks beside them
    outer = unit_row("nmos", wu, lu, ["mid"] * 6, "gate", "VSS")
    inner = unit_row("nmos", wu, lu, ["mid", "mid", "gate", "mid", "mid"], "gate", "VSS")
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain5", "VSS"), "gate"), outer,
                            RowDevice("nmos", wu, lu, ("VSS", "drain6"), "gate")])])
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain1", "VSS"), "gate"), inner,
                            RowDevice("nmos", wu, lu, ("VSS", "drain2"), "gate")])], extra=("IBIAS",))
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain3", "VSS"), "gate"), inner,
                            RowDevice("nmos", wu, lu, ("VSS", "drain4"), "gate")])])
    rows.row([RowGroup("VSS", [RowDevice("nmos", wu, lu, ("drain7", "VSS"), "gate"), outer,
                            RowDevice("nmos", wu, lu, ("VSS", "drain8"), "gate")])])

    # cascodes on one ibias gate line, one finger per mirror unit
    half = unit_row("nmos", wm, lm, ["VBP"] * 10, "IBIAS", "mid")
    rows.row([RowGroup("VSS", [half, unit_row("nmos", wi, li, ["IBIAS", "IBIAS"], "IBIAS", "gate")])])
    rows.row([RowGroup("VSS", [half] + [RowDevice("nmos", wc, lc, (drain, out), "IBIAS")
                                     for drain, out in (("drain1", "IEA1"), ("drain2", "IEA2"),
                                                        ("drain3", "IPR"), ("drain4", "svbias"),
                                                        ("drain5", "IVGA"), ("drain6", "IENV"),
                                                        ("drain7", "ILP"), ("drain8", "ICMP"))]
                    + [RowDevice("nmos", wl, ll, ("svmirror", "VSS", "VBN"), "svmirror")])])

    # replica drain servo on vddh
    rows.row([
        RowGroup("VDDH", [RowDevice("pmos", wb, lb, ("svbias", "VDDH", "svtail"), "svbias")], True),
        RowGroup("svtail", [RowDevice("pmos", wp, lp, ("svmirror", "svtail"), "SENSE"),
                         RowDevice("pmos", wp, lp, ("svtail", "VBN"), "VREF")], True),
    ], extra=("IBIAS",))

    # decoupling caps on the right, servo cap below
    x_cap = snap(rows.right + 6.0)
    big = PERIPHERY_SIZES["bias_servo_cap"][0]
    small = PERIPHERY_SIZES["bias_decouple"][0]
    cap_tabs(cell, rows, small, x_cap, 1.0, "IBIAS", "VSS")
    cap_tabs(cell, rows, big, x_cap, small + 3.0, "VBN", "VSS")
    top_edge = small + big + 4.0
    pins = rows.finish(["IBIAS", "VBN", "VBP", "IEA1", "IEA2", "IPR", "IVGA", "IENV", "ILP", "ICMP", "VREF", "SENSE",
                        "VDDH", "VSS"], top_edge)
    if labelled:
        label_pins(cell, pins)
    return cell, pins


def draw_pr_bias(layout, name="pr_bias", labelled=False):
    cell = layout.create_cell(name)
    wi, li = finger_size("pr_in")
    ws, ls = finger_size("pr_source")
    wr, lr = finger_size("pr_replica")
    wq, lq = finger_size("pr_input")
    wk, lk = PERIPHERY_SIZES["pr_sink"]
    sources = PERIPHERY_SIZES["pr_source"][2]
    rows = DeviceRows(cell)

    # replica pairs on vbn and vbp, sink of the input side
    rows.row([RowGroup("vss", [
        unit_row("nmos", wr, lr, ["vprn"] * 4 + ["vbn"] * 4, "vprn", "midn"),
        unit_row("nmos", wr, lr, ["vprp"] * 4 + ["vbp"] * 4, "vprp", "midp"),
        RowDevice("nmos", wk, lk, ("sinki", "vss", "vpr"), "sinki"),
    ])])

    # ipr mirror, the two five-finger sources at its ends
    def source(net):
        return RowDevice("pmos", ws, ls, tuple([net, "vdd"] * ((sources + 1) // 2))[:sources + 1], "ipr")
    inputs = PERIPHERY_SIZES["pr_in"][2] // 2
    rows.row([RowGroup("vdd", [source("vprn"), unit_row("pmos", wi, li, ["ipr"] * inputs, "ipr", "vdd"),
                            source("vprp"), source("sinki")], True)])

    # input-side replica pair, folded into rows in the midi well
    fingers = PERIPHERY_SIZES["pr_input"][2]
    per_row = 8
    for _ in range(fingers // per_row):
        rows.row([RowGroup("midi", [unit_row("pmos", wq, lq, ["vref", "vpr"] * (per_row // 2), "vpr", "midi")], True)])

    pins = rows.finish(["vbn", "vbp", "vref", "vprn", "vprp", "vpr", "ipr", "vdd", "vss"])
    if labelled:
        label_pins(cell, pins)
    return cell, pins
