# schematic sizes (um): w of one instance and l, with ng where a device has fingers, resistors with their bends
PERIPHERY_SIZES = {
    # error_amp
    "ea_unit_p": (1, 20),       # xref0-9, xtail0-4, xbiasp
    "ea_unit_n": (1, 20),       # xsinka0-3, xsinkb0-3, xstackb, xcpsink
    "ea_stack": (1, 40),        # xstackc0-3
    "ea_cascode_n": (2, 10),    # xcasna, xcasnb
    "ea_mirror": (1, 10),       # xmira, xmirb, xcpdiode
    "ea_cascode_p": (4, 4),     # xcaspa, xcaspb
    "ea_input": (10, 2),        # xin, xinref
    "ea_integrator": (57.5, 57.5),  # xint_p, xint_n in preamp_open
    # bias_gen
    "bias_unit": (2, 8),        # xdiode1-4, xmirror1-40, xsink1-8
    "bias_cascode_in": (4, 4, 4),   # xcascin: w, l, ng
    "bias_cascode_mirror": (40, 4, 40),  # xcascmirror: w, l, ng
    "bias_cascode": (1, 4),     # xcasc1-8
    "bias_servo_bias": (1, 10),  # xsvdiode, xsvtail
    "bias_servo_pair": (2, 2),  # xsvin, xsvref
    "bias_servo_load": (1, 4),  # xsvload1-2
    "bias_decouple": (26, 26),
    "bias_servo_cap": (51.6, 51.6),
    # pr_bias
    "pr_in": (15, 1, 50),           # xin
    "pr_source": (1.5, 1, 5),       # xsrcn, xsrcp, xsrci
    "pr_replica": (2.4, 3, 8),      # xrepn1-2, xrepp1-2
    "pr_input": (3.6, 10, 24),      # xrepi1-2
    "pr_sink": (1, 10),             # xdiodei, xsinki
    # vref_div
    "div_segment": (0.5, 62, 0),    # xupper1-8, xlower1-8: w, l, bends
    "div_filter": (52, 52),
    # por
    "por_hold": (0.3, 1),           # xhold
    "por_input_p": (0.5, 2),        # xinputp1-2
    "por_input_n": (1, 0.13),       # xinputn1-2
    "por_buffer_p1": (0.5, 1),
    "por_buffer_p2": (1, 1),
    "por_buffer_n": (0.3, 0.13),    # xbuffern1-2
    "por_segment": (0.5, 136, 9),   # xtiming1-13: w, l, bends
    "por_timing_cap": (93, 93),
    "por_slow_cap": (10, 10),       # xslowrst, xslowrstb
}


def finger_size(size):
    """Finger width and length of a multi-finger schematic device."""
    w, l, ng = PERIPHERY_SIZES[size]
    return round(w / ng, 4), l


# device sizes from circuits/*.spice (um), total width over ng fingers as in SPICE
MATCHED_SIZES = {
    "core_n": {"w": 30.0, "l": 1.0, "ng": 10},  # inv_amp xmn
    "core_p": {"w": 40.0, "l": 1.0, "ng": 8},  # inv_amp xmp
    "replica_n": {"w": 3.0, "l": 1.0, "count": 4},  # bias_gen xnrep1-4
    "replica_p": {"w": 6.0, "l": 1.0, "count": 4},  # bias_gen xprep1-4
    "copy_p": {"w": 6.0, "l": 1.0, "count": 4},  # bias_gen xpcopy1-4
    "gate_pr": {"w": 0.3, "l": 3.0},  # inv_amp xprn, xprp, each device of the pair
    "gate_reset": {"w": 0.15, "l": 1.0},  # inv_amp xrstn, xrstp
    "input_pr": {"w": 0.15, "l": 10.0},  # pseudo_res_in, each device of the pair
    "input_reset": {"w": 0.15, "l": 1.0},  # preamp_open xrstin_p, xrstin_n
    "cap_unit": {"w": 11.2, "l": 11.2},  # inv_amp xcin*, xcf*
    "cap_input_units": 13,
    "cap_feedback_units": 1,
}


def finger_of(name):
    """Width and length of one finger of a sized device."""
    size = MATCHED_SIZES[name]
    return size["w"] / size.get("ng", 1), size["l"]
