from kit import (
    CUT_SIZE, NTAP_WIDTH, PAD_SIZE, Pin, ROW_TRACK, SD_LENGTH, box, cut, hline, label_once, place_mos,
    rect, snap, stripe_to_track, tap, vline,
)
from sizes import MATCHED_SIZES, finger_of


# core row pitch and wiring
FINGER_PITCH = 2.0
ROW_RAIL = 0.8
ROW_TRACK_PITCH = 0.8


def draw_core_row(layout, labelled=False):
    """Core row: both inverter cores interdigitated with the replicas, gates outside, outputs between."""
    cell = layout.create_cell("core_row")
    n_width, n_length = finger_of("core_n")
    p_width, p_length = finger_of("core_p")
    r_width, r_length = finger_of("replica_n")
    rp_width, rp_length = finger_of("replica_p")

    # nmos order outward from the axis, the same on both sides: A channel P, B channel N, R replica
    n_order = ["R", "A", "B", "B", "A", "R", "A", "B", "B", "A", "A", "B"]
    assert n_order.count("A") * 2 == MATCHED_SIZES["core_n"]["ng"]
    assert n_order.count("B") * 2 == MATCHED_SIZES["core_n"]["ng"]
    assert n_order.count("R") * 2 == MATCHED_SIZES["replica_n"]["count"]
    # pmos replica well between the dummies: R diode units, C copies, mirror-symmetric
    p_order = "RCCRRCCR"
    assert p_order.count("R") == MATCHED_SIZES["replica_p"]["count"]
    assert p_order.count("C") == MATCHED_SIZES["copy_p"]["count"]
    n_slots = len(n_order) + 1
    n_half = n_slots * FINGER_PITCH

    # tracks between the rows, from the nmos row up
    n_top = max(n_width, r_width)
    y_vss = n_top + 0.5 + ROW_RAIL / 2
    y_outp = y_vss + ROW_RAIL / 2 + 0.3 + ROW_TRACK / 2
    y_outn = y_outp + ROW_TRACK_PITCH
    y_drain = y_outn + ROW_TRACK_PITCH
    y_vbp = y_drain + ROW_TRACK_PITCH
    y_vdd = y_vbp + ROW_TRACK / 2 + 0.3 + ROW_RAIL / 2
    y_pad = y_vdd + ROW_RAIL / 2 + 0.3 + PAD_SIZE / 2
    y_p = snap(y_pad + PAD_SIZE / 2 + 0.35)

    # gate tracks under the nmos row, channel P and N gates equally far from VSS
    y_gvss = -0.9
    y_gnp = y_gvss - ROW_TRACK_PITCH
    y_vbn = y_gnp - ROW_TRACK_PITCH
    y_gnn = y_vbn - ROW_TRACK_PITCH
    y_sub = y_gnn - ROW_TRACK / 2 - 0.3 - ROW_RAIL / 2

    # nmos row
    columns = []
    for side in (-1, 1):
        for index, role in enumerate(n_order + ["D"]):
            centre = side * (index + 0.5) * FINGER_PITCH
            width, length = (r_width, r_length) if role == "R" else (n_width, n_length)
            mos = place_mos(cell, "nmos", width, length, 1, centre - length / 2 - SD_LENGTH, 0.0, gate="bottom")
            source, drain = (mos.sd[0], mos.sd[1]) if side < 0 else (mos.sd[1], mos.sd[0])
            columns.append((side, role, mos, source, drain))
    for side, role, mos, source, drain in columns:
        stripe_to_track(cell, source, y_vss)
        target = {"A": y_outp, "B": y_outn, "R": y_drain, "D": y_vss}[role]
        stripe_to_track(cell, drain, target)
        gate_y = {"A": y_gnp, "B": y_gnn, "R": y_vbn, "D": y_gvss}[role]
        gate = mos.gate
        vline(cell, "Metal1", gate.center().x, gate_y - CUT_SIZE / 2, gate.top, 0.26)
        cut(cell, "Metal1", "Metal2", gate.center().x, gate_y)

    # pmos row: channel P well, replica well, channel N well
    p_slots = MATCHED_SIZES["core_p"]["ng"] + 2
    r_slots = len(p_order) + 2
    middle_half = r_slots / 2 * FINGER_PITCH
    well_gap = 4.0
    outer_start = middle_half + well_gap
    outer_end = outer_start + p_slots * FINGER_PITCH
    p_rows = []
    for index, role in enumerate("D" + p_order + "D"):
        centre = -middle_half + (index + 0.5) * FINGER_PITCH
        p_rows.append(("M", role, centre, rp_width, rp_length))
    for side in (-1, 1):
        for index in range(p_slots):
            centre = side * (outer_start + (index + 0.5) * FINGER_PITCH)
            role = "D" if index in (0, p_slots - 1) else ("A" if side < 0 else "B")
            p_rows.append(("L" if side < 0 else "R", role, centre, p_width, p_length))

    p_devices = []
    for section, role, centre, width, length in p_rows:
        dummy = role == "D"
        # dummies of the replica well sit on VDD from below, those of the core wells on their well from above
        mos = place_mos(cell, "pmos", width, length, 1, centre - length / 2 - SD_LENGTH, y_p,
                            gate="bottom" if dummy and section == "M" else "top", narrow=dummy)
        # sources toward the axis on the left, away from it on the right, as in the nmos row
        source, drain = (mos.sd[0], mos.sd[1]) if centre < 0 else (mos.sd[1], mos.sd[0])
        p_devices.append((section, role, mos, source, drain))
    gate_top = max(mos.gate.top for _, role, mos, _, _ in p_devices if role != "D")
    y_gate_p = gate_top + 0.5 + ROW_TRACK / 2
    y_tap = y_gate_p + ROW_TRACK / 2 + 0.5

    for section, role, mos, source, drain in p_devices:
        dummy = role == "D"
        if dummy and section != "M":
            # all three terminals on the well tap, so the dummy adds no VDD junction inside a core well
            for stripe in (source, drain):
                rect(cell, "Metal1", box(stripe.left, stripe.bottom, stripe.right, y_tap + 0.5))
            vline(cell, "Metal1", mos.gate.center().x, mos.gate.bottom, y_tap + 0.5, 0.26)
            continue
        stripe_to_track(cell, source, y_vdd)
        if dummy:
            stripe_to_track(cell, drain, y_vdd)
            gate = mos.gate
            vline(cell, "Metal1", gate.center().x, y_vdd, gate.top, 0.26)
            cut(cell, "Metal1", "Metal2", gate.center().x, y_vdd)
            continue
        target = {"A": y_outp, "B": y_outn, "R": y_vbp, "C": y_drain}[role]
        x = drain.center().x
        rect(cell, "Metal1", box(drain.left, y_pad - PAD_SIZE / 2, drain.right, drain.top))
        cut(cell, "Metal1", "Metal3", x, y_pad, PAD_SIZE)
        vline(cell, "Metal3", x, target - CUT_SIZE / 2, y_pad, 0.3)
        cut(cell, "Metal2", "Metal3", x, target)
        gate = mos.gate
        vline(cell, "Metal1", gate.center().x, gate.bottom, y_gate_p + CUT_SIZE / 2, 0.26)
        cut(cell, "Metal1", "Metal2", gate.center().x, y_gate_p)

    # wells and their taps
    wells = {}
    for section, net in (("L", "NWP"), ("M", "VDD"), ("R", "NWN")):
        actives = [mos.active for sec, _, mos, _, _ in p_devices if sec == section]
        left = min(item.left for item in actives)
        right = max(item.right for item in actives)
        tap_y = y_tap
        tap_box = tap(cell, "ntap1", left, tap_y, right - left, NTAP_WIDTH)
        well = box(left - 0.4, y_p - 0.4, right + 0.4, tap_y + NTAP_WIDTH + 0.4)
        rect(cell, "NWell", well)
        wells[net] = (well, tap_box)

    # row tracks
    x_n = n_half
    x_p = outer_end
    riser = middle_half + well_gap / 2
    hline(cell, "Metal2", y_vss, -x_n, x_n, ROW_RAIL)
    hline(cell, "Metal2", y_outp, -x_p, x_n)
    hline(cell, "Metal2", y_outn, -x_n, x_p)
    hline(cell, "Metal2", y_drain, -riser + 1.0, riser + 0.3)
    hline(cell, "Metal2", y_vbp, -middle_half, middle_half)
    hline(cell, "Metal2", y_vdd, -x_p, x_p, ROW_RAIL)
    hline(cell, "Metal2", y_gvss, -x_n, x_n)
    gnp = hline(cell, "Metal2", y_gnp, -x_n, x_n)
    vbn = hline(cell, "Metal2", y_vbn, -x_n, x_n)
    gnn = hline(cell, "Metal2", y_gnn, -x_n, x_n)
    gpp = hline(cell, "Metal2", y_gate_p, -x_p, -outer_start)
    hline(cell, "Metal2", y_gate_p, -riser - 0.3, middle_half)
    gpn = hline(cell, "Metal2", y_gate_p, outer_start, x_p)

    # substrate strip under the gate tracks
    tap(cell, "ptap1", -x_n, y_sub - 0.5, 2 * x_n, 1.0)
    hline(cell, "Metal2", y_sub, -x_n, x_n, ROW_RAIL)
    for index in range(-int(x_n / 4), int(x_n / 4) + 1):
        cut(cell, "Metal1", "Metal2", index * 4.0, y_sub)

    # the three VSS tracks joined over the end dummies
    risers = []
    for side in (-1, 1):
        x = side * (n_half - FINGER_PITCH / 2)
        risers.append(Pin("VSS", "Metal3", vline(cell, "Metal3", x, y_sub - 0.3, y_vss + 0.3, 0.4)))
        for y in (y_sub, y_gvss, y_vss):
            cut(cell, "Metal2", "Metal3", x, y, 0.4)

    # replica well tap to VDD over the replica dummies
    y_top = y_tap + NTAP_WIDTH + 1.2
    for side in (-1, 1):
        x = side * (middle_half - FINGER_PITCH / 2)
        risers.append(Pin("VDD", "Metal3", vline(cell, "Metal3", x, y_vdd - 0.3, y_tap + 0.8, 0.4)))
        cut(cell, "Metal2", "Metal3", x, y_vdd, 0.4)
        cut(cell, "Metal1", "Metal3", x, y_tap + 0.5, PAD_SIZE)

    # diode replicas: drain riser up to the VBP gate track
    for section, role, mos, source, drain in p_devices:
        if role == "R":
            x = drain.center().x
            vline(cell, "Metal3", x, y_pad, y_gate_p + 0.2, 0.3)
            cut(cell, "Metal2", "Metal3", x, y_gate_p)

    # VBP and DRAIN leave upward between the wells
    vbp = vline(cell, "Metal3", -riser, y_gate_p - 0.3, y_top, 0.5)
    cut(cell, "Metal2", "Metal3", -riser, y_gate_p, 0.4)
    drain_riser = vline(cell, "Metal3", riser, y_drain - 0.3, y_top, 0.5)
    cut(cell, "Metal2", "Metal3", riser, y_drain, 0.4)

    # core well taps out to the sides on Metal2
    well_pins = {}
    for net, side in (("NWP", -1), ("NWN", 1)):
        tap_box = wells[net][1]
        x_outer = side * (x_p + 1.0)
        end = tap_box.left if side < 0 else tap_box.right
        hline(cell, "Metal2", y_tap + 0.5, min(x_outer, end - side * 0.5), max(x_outer, end - side * 0.5), 0.5)
        cut(cell, "Metal1", "Metal2", end - side * 0.5, y_tap + 0.5, PAD_SIZE)
        well_pins[net] = box(x_outer - 0.25, y_tap + 0.25, x_outer + 0.25, y_tap + 0.75)

    pins = [
        Pin("GNP", "Metal2", gnp), Pin("GNN", "Metal2", gnn), Pin("VBN", "Metal2", vbn),
        Pin("GPP", "Metal2", gpp), Pin("GPN", "Metal2", gpn),
        Pin("VBP", "Metal3", box(vbp.left, y_top - 0.5, vbp.right, y_top)),
        Pin("DRAIN", "Metal3", box(drain_riser.left, y_top - 0.5, drain_riser.right, y_top)),
        Pin("OUTP", "Metal2", box(-x_p, y_outp - ROW_TRACK / 2, -x_p + 0.5, y_outp + ROW_TRACK / 2)),
        Pin("OUTN", "Metal2", box(x_p - 0.5, y_outn - ROW_TRACK / 2, x_p, y_outn + ROW_TRACK / 2)),
        Pin("VDD", "Metal2", box(-x_p, y_vdd - ROW_RAIL / 2, -x_p + 0.5, y_vdd + ROW_RAIL / 2)),
        Pin("VDD", "Metal2", box(x_p - 0.5, y_vdd - ROW_RAIL / 2, x_p, y_vdd + ROW_RAIL / 2)),
        Pin("NWP", "Metal2", well_pins["NWP"]), Pin("NWN", "Metal2", well_pins["NWN"]),
    ] + risers
    if labelled:
        label_once(cell, pins)
    return cell, pins
