#!/usr/bin/env python3
# Gate bias layout

import os
import sys

from draw import bank, box, draw_ring, label, mim, Mos, pcell, short_strip, stack, start, substrate_tap, via, well_tap, wire

layout, top = start("gate_bias")

# Tree rows, one per code bit, with the string above the first
ROW_PITCH = 8.0
PAIR_PITCH = 1.8
STRIP_PITCH = 0.9
TREE_X = 0.5
INVERTER_X = 15.2
ROW_LEFT, ROW_RIGHT = -1.1, INVERTER_X + 1.7
SPINE_X = -0.8
STRING_Y = 5.9


def row_levels(y_n):
    """Heights of one tree row from the bottom of its NMOS active."""
    y_p = y_n + 1.6
    finger_top = y_p + 0.68
    return {
        "n": y_n, "p": y_p,
        "pick_low": y_n + 0.8, "pick_high": y_n + 1.42,
        "n_upper": y_n - 0.95, "n_lower": y_n - 1.6,
        "p_lower": finger_top + 0.77, "p_upper": finger_top + 1.42,
        "well": (finger_top + 1.77, finger_top + 2.27),
        "substrate": (y_n - 2.45, y_n - 1.95),
        "nwell": (y_n + 1.2, finger_top + 2.58),
    }


def gate_contact(finger_x0, finger_x1, end_y, pad_x, track_y, down):
    """Poly pad and contact past a finger end, with Metal1 on to a via on a Metal2 track."""
    side = -1 if down else 1
    near, far = end_y, end_y + side * 0.42
    box("GatPoly", min(finger_x0, pad_x - 0.15), near, max(finger_x1, pad_x + 0.15), far)
    box("Cont", pad_x - 0.08, end_y + side * 0.13, pad_x + 0.08, end_y + side * 0.29)
    box("Metal1", pad_x - 0.13, end_y + side * 0.08, pad_x + 0.13, track_y)
    via(1, pad_x, track_y)


def tg_pair(x, levels):
    """Two transmission gates sharing their output: in_a, out, in_b strips left to right.

    The NMOS and the PMOS are each one PCell of two 0.5 um fingers, whose gates are
    contacted apart. The left gates go to the inner tracks and the right gates to the outer ones.
    """
    y_n, y_p = levels["n"], levels["p"]
    pcell("nmos", {"w": "1u", "l": "0.13u", "ng": "2"}, x, y_n)
    pcell("pmos", {"w": "1u", "l": "0.13u", "ng": "2"}, x, y_p)
    strips = [x + 0.07 + 0.51 * index for index in range(3)]
    for left in strips:
        box("Metal1", left, y_n + 0.4, left + 0.16, y_p + 0.1)

    # gates to their tracks
    for index, (n_track, p_track) in enumerate((("n_upper", "p_lower"), ("n_lower", "p_upper"))):
        finger = x + 0.34 + 0.51 * index
        centre = finger + 0.065
        gate_contact(finger, finger + 0.13, y_n - 0.18, centre, levels[n_track], True)
        gate_contact(finger, finger + 0.13, y_p + 0.68, centre, levels[p_track], False)

    # inputs rise, the output drops
    centres = [left + 0.08 for left in strips]
    stack(1, 3, centres[0], levels["pick_high"])
    stack(1, 3, centres[2], levels["pick_high"])
    stack(1, 3, centres[1], levels["pick_low"])
    return centres


def inverter(x, levels):
    """Code inverter at the row end: code on the outer N and inner P tracks, its complement on the others."""
    y_n, y_p = levels["n"], levels["p"]
    pcell("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, x, y_n)
    pcell("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, x + 0.06, y_p)

    # drains joined, sources to the tap strips
    box("Metal1", x + 0.64, y_n + 0.2, x + 0.80, y_p + 0.1)
    box("Metal1", x + 0.07, levels["substrate"][1] - 0.05, x + 0.23, y_n + 0.1)
    box("Metal1", x + 0.13, y_p + 0.2, x + 0.29, levels["well"][0] + 0.05)

    # Contact the gates beside the fingers, clear of the source strips
    gate_contact(x + 0.37, x + 0.50, y_n - 0.105, x + 0.6, levels["n_lower"], True)
    gate_contact(x + 0.40, x + 0.53, y_p + 0.48, x + 0.66, levels["p_lower"], False)

    # complement up and down to the inner N and outer P tracks
    x_out, x_in = x + 0.72, x + 1.3
    stack(1, 3, x_out, y_n + 1.1)
    wire("Metal3", x_out, levels["n_upper"], x_out, levels["p_upper"], 0.3)
    via(2, x_out, levels["n_upper"])
    via(2, x_out, levels["p_upper"])

    # code between the outer N and inner P tracks
    wire("Metal3", x_in, levels["n_lower"], x_in, levels["p_lower"], 0.3)
    via(2, x_in, levels["n_lower"])
    via(2, x_in, levels["p_lower"])
    return x_out, x_in


def draw_row(level, inputs):
    """One level of the tree: its pairs centred under their inputs, the inverter and the row taps."""
    levels = row_levels(-ROW_PITCH * level)
    if level == 0:
        origins = [TREE_X + PAIR_PITCH * index for index in range(8)]
    else:
        origins = [(inputs[2 * index] + inputs[2 * index + 1]) / 2 - 0.66 for index in range(len(inputs) // 2)]
    pairs = [tg_pair(x, levels) for x in origins]
    x_out, x_in = inverter(INVERTER_X, levels)

    # gate tracks
    start_x = origins[0] - 0.1
    for track, end in (("n_upper", x_out), ("n_lower", x_in), ("p_lower", x_in), ("p_upper", x_out)):
        wire("Metal2", start_x, levels[track], end + 0.05, levels[track], 0.3)

    # row taps and well
    substrate_tap(ROW_LEFT, levels["substrate"][0], ROW_RIGHT - 0.3, levels["substrate"][1])
    well_tap(ROW_LEFT, levels["well"][0], ROW_RIGHT - 0.3, levels["well"][1])
    box("NWell", ROW_LEFT - 0.31, levels["nwell"][0], ROW_RIGHT, levels["nwell"][1])
    stack(1, 4, SPINE_X, sum(levels["well"]) / 2)

    # Fill pSD along the PMOS row, because the PCells leave gaps narrower than pSD spacing
    box("pSD", origins[0] - 0.18, levels["p"] - 0.3, INVERTER_X + 1.05, levels["p"] + 0.8)
    return levels, pairs, x_in


def draw_string():
    """Tap string: 16 abutted rppd strips between two dummies, joined end to end in a meander."""
    strips = bank(0.5, [STRIP_PITCH * index for index in range(18)], [8] * 18, STRING_Y)

    # Join the segments: tap k lies between strips k and k + 1, odd taps at the bottom
    taps = {}
    for tap in range(1, 16):
        end = 0 if tap % 2 else 1
        left, right = strips[tap].head_boxes[end], strips[tap + 1].head_boxes[end]
        box("Metal1", left[0], left[1], right[2], left[3])
        taps[tap] = (left[0] + right[2]) / 2, strips[tap].heads[end][1]
    taps[0] = strips[1].heads[1]
    vdda = strips[16].heads[1]

    # Short each dummy across its heads
    for strip in (strips[0], strips[17]):
        short_strip(strip)
    return strips, taps, vdda


def draw_foot(x, y):
    """Foot inverter, diode connected, with the Mf copy XMC beside it in the NMOS row."""
    xmfn = Mos("nmos", 1, 0.13, 1, x, y)
    xmc = Mos("nmos", 24, 0.13, 16, x + 1.6, y)
    xmfp = Mos("pmos", 3, 0.13, 3, x, y + 3.2)

    # Join the foot: both drains and gates, and the source rail of XMC
    foot_x = x + 0.66
    box("Metal1", xmc.source_x[0] + 0.1, xmc.source_y - 0.14, x + 0.445, xmc.source_y + 0.14)
    box("Metal1", x + 0.445, xmc.source_y - 0.14, xmfp.gate_x[1], xmfp.gate_y + 0.13)
    stack(1, 3, foot_x, xmfn.gate_y)
    stack(1, 3, foot_x, xmc.source_y + 0.22)
    via(2, foot_x, xmfn.drain_y)
    via(2, foot_x, xmfp.drain_y)
    wire("Metal3", foot_x, xmfn.gate_y, foot_x, xmfp.drain_y, 0.3)

    # Close XMC as a diode on tap0
    tap0_x = xmc.x + 4.2
    stack(1, 3, tap0_x, xmc.gate_y)
    via(2, tap0_x, xmc.drain_y)

    # Tie the NMOS sources to the tap strip below
    substrate_tap(x - 0.6, y - 1.6, xmc.right - 1.0, y - 1.1)
    box("Metal1", x - 0.45, xmfn.source_y - 0.14, xmfn.source_x[0], xmfn.source_y + 0.14)
    via(1, x - 0.3, xmfn.source_y)
    via(1, x - 0.3, y - 1.35)
    wire("Metal2", x - 0.3, y - 1.35, x - 0.3, xmfn.source_y, 0.3)

    # Tie the PMOS source and its well to vdda
    well_y = (y + 5.5, y + 6.0)
    well_tap(x - 0.3, well_y[0], x + 2.1, well_y[1])
    box("NWell", x - 0.6, y + 2.6, x + 2.43, well_y[1] + 0.31)
    box("Metal1", xmfp.source_x[0], xmfp.source_y, xmfp.source_x[1], well_y[0] + 0.1)
    return {"tap0": (tap0_x, xmc.gate_y), "substrate": (x - 0.6, y - 1.6, xmc.right - 1.0, y - 1.1),
            "well": (x + 1.9, well_y[0], well_y[1])}


def draw_cap(x, y, vg_point):
    """Gate filter: a 20 um MIM, top plate out on TopMetal1 to a Metal5 island on vg."""
    size = 20.0
    mim(size, x, y, vg_point)
    return (x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gate_bias.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    # string and tree
    strips, taps, vdda_head = draw_string()
    print("layout: string of 16 segments and 2 dummies")
    rows, code_x = [], []
    outputs = None
    for level in range(4):
        levels, pairs, x_in = draw_row(level, outputs)
        rows.append(levels)
        code_x.append(x_in)

        # Bring the inputs in: taps from the string, else the outputs of the row above
        if level == 0:
            for index, (in_a, _, in_b) in enumerate(pairs):
                for x, tap in ((in_a, 2 * index), (in_b, 2 * index + 1)):
                    tap_x, tap_y = taps[tap]
                    if tap:
                        tap_x = x
                    stack(1, 3, tap_x, tap_y)
                    wire("Metal3", x, levels["pick_high"], x, tap_y, 0.3)
        else:
            jog_y = rows[level - 1]["n"] - 2.8
            for (in_a, _, in_b), sources in zip(pairs, zip(outputs[0::2], outputs[1::2])):
                for x, source in zip((in_a, in_b), sources):
                    wire("Metal3", source, rows[level - 1]["pick_low"], source, jog_y, 0.3)
                    wire("Metal3", source, jog_y, x, jog_y, 0.3)
                    wire("Metal3", x, jog_y, x, levels["pick_high"], 0.3)
        outputs = [centres[1] for centres in pairs]
        print(f"layout: tree level {level}, {2 * len(pairs)} gates")

    # foot and XMC beside the first row, the well taps in line
    foot_y = rows[0]["well"][0] - 5.5
    foot = draw_foot(-11.6, foot_y)
    box("Metal1", foot["well"][0], foot["well"][1] + 0.02, ROW_LEFT + 0.1, foot["well"][2] - 0.02)

    # Run tap0 from XMC over to the top head of the first segment
    x, y = foot["tap0"]
    tap0_x, tap0_y = taps[0]
    wire("Metal3", x, y, x, tap0_y, 0.3)
    wire("Metal3", x, tap0_y, tap0_x, tap0_y, 0.3)
    print("layout: foot inverter and XMC")

    # vdda: spine down the tree's left edge, out to the string's top end on Metal4
    x, y = vdda_head
    stack(1, 4, x, y)
    wire("Metal4", SPINE_X, y, x, y, 0.4)
    wire("Metal4", SPINE_X, sum(rows[-1]["well"]) / 2, SPINE_X, y, 0.4)

    # vg on Metal5 from the last pair to the capacitor's island
    vg_x, vg_y = outputs[0], rows[-1]["pick_low"]
    stack(3, 5, vg_x, vg_y)
    x_island = -1.9
    wire("Metal5", x_island, vg_y, vg_x, vg_y, 0.4)

    # Leave 0.71 um of Metal5 space between the island and the bottom plate, which the
    # PCell draws 0.6 um past its 20 um top plate
    cap_x = x_island - 0.31 - 0.71 - 20.6
    cap_y = foot["substrate"][1] - 1.0 - 20.6
    cap = draw_cap(cap_x, cap_y, (x_island, vg_y))
    print("layout: gate filter")

    # tap ring
    outline = top.dbbox()
    ring = (outline.left - 1.2, outline.bottom - 1.2, outline.right + 1.2, outline.top + 1.2)
    draw_ring(*ring)

    # Join the row strips, the foot strip, the dummies and the capacitor's bottom plate to the ring
    for levels in rows:
        bottom, top_y = levels["substrate"]
        box("Metal1", ROW_RIGHT - 0.5, bottom + 0.02, ring[2] - 0.3, top_y - 0.02)
    foot_strip = foot["substrate"]
    box("Metal1", ring[0] + 0.3, foot_strip[1] + 0.02, foot_strip[0] + 0.3, foot_strip[3] - 0.02)
    for dummy in (strips[0], strips[17]):
        head = dummy.head_boxes[1]
        box("Metal1", head[0], head[1], head[2], ring[3] - 0.3)
    y_ring = ring[1] + 0.3
    box("Metal5", cap[0] + 2.0, y_ring - 0.3, cap[2] - 2.0, cap[1] + 0.1)
    for index in range(4):
        stack(1, 5, cap[0] + 3.0 + index * 5.0, y_ring, 2, 1)
    print("layout: tap ring")

    # port labels
    for bit, levels in enumerate(rows):
        label("Metal3", f"code{bit}", code_x[bit], (levels["n_lower"] + levels["p_lower"]) / 2)
    label("Metal5", "vg", vg_x, vg_y)
    label("Metal4", "vdda", SPINE_X, 0.0)
    label("Metal1", "vss", ring[0] + 0.3, (ring[1] + ring[3]) / 2)

    layout.write(output)
    print(f"layout: wrote {output}")
