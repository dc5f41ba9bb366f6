#!/usr/bin/env python3
# Receiver core layout

import os
import sys

from draw import bank, box, draw_ring, label, mim, Mos, Resistor, stack, start, substrate_tap, via, well_tap, wire

layout, top = start("rx_core")

# Stage rows: TIA columns at the ends, replica columns in the middle (A B B A)
COLUMN_PITCH = 7.2
COLUMNS = ["tia", "replica", "replica", "tia"]
TRACKS = {"in_tia": 0.1, "in_replica": 0.8, "out_tia": 1.5, "out_replica": 2.2}
P_ROW_Y = 3.2


def draw_stages(x0):
    """TIA and replica: inverters in two rows, Mf pair, and the Rf strips below."""
    landings = {track: [] for track in TRACKS}
    columns = [x0 + 1.92 + 3.21 + index * COLUMN_PITCH for index in range(4)]
    nmos, pmos = [], []

    # inverter rows with their end dummies
    pmos.append(Mos("pmos", 2, 0.13, 2, columns[0] - 3.21 - 2.12, P_ROW_Y, dummy=True))
    nmos.append(Mos("nmos", 2, 0.13, 2, columns[0] - 1.17 - 1.92, 0, dummy=True))
    for centre in columns:
        pmos.append(Mos("pmos", 12, 0.13, 12, centre - 3.21, P_ROW_Y))
        nmos.append(Mos("nmos", 4, 0.13, 4, centre - 1.17, 0))
    pmos.append(Mos("pmos", 2, 0.13, 2, columns[-1] + 3.21 + 0.8, P_ROW_Y, dummy=True))
    nmos.append(Mos("nmos", 2, 0.13, 2, columns[-1] + 1.17 + 0.6, 0, dummy=True))

    # supply rails across each row
    box("Metal1", pmos[0].source_x[0], pmos[0].source_y - 0.14, pmos[-1].source_x[1], P_ROW_Y + 2.78)
    box("Metal1", nmos[0].source_x[0], nmos[0].source_y - 0.14, nmos[-1].source_x[1], nmos[0].source_y + 0.14)
    left, right = pmos[0].left - 0.1, pmos[-1].right + 0.1
    box("NWell", left - 0.31, P_ROW_Y - 0.9, right + 0.31, P_ROW_Y + 3.1)
    well_tap(left, P_ROW_Y + 2.2, right, P_ROW_Y + 2.7)
    substrate_tap(left, -1.6, right, -1.1)
    vss_top = (left, -1.6, right, -1.1)

    # Tie the NMOS rail down to the substrate tap between the columns
    for centre in columns[:-1]:
        x = centre + COLUMN_PITCH / 2
        via(1, x, nmos[0].source_y)
        via(1, x, -1.35)
        wire("Metal2", x, -1.35, x, nmos[0].source_y, 0.4)

    # column gates and drains up to the tracks
    for stage, centre, p_device, n_device in zip(COLUMNS, columns, pmos[1:-1], nmos[1:-1]):
        x_in, x_out = centre - 0.5, centre + 0.5
        stack(1, 3, x_in, n_device.gate_y)
        stack(1, 3, x_in, p_device.gate_y)
        wire("Metal3", x_in, n_device.gate_y, x_in, p_device.gate_y, 0.4)
        via(3, x_in, TRACKS["in_" + stage])
        landings["in_" + stage].append(x_in)
        via(2, x_out, n_device.drain_y)
        via(2, x_out, p_device.drain_y)
        wire("Metal3", x_out, n_device.drain_y, x_out, p_device.drain_y, 0.4)
        via(3, x_out, TRACKS["out_" + stage])
        landings["out_" + stage].append(x_out)

    # Mf pair beside the NMOS row, vg on their joined gates
    feedback = {}
    x = nmos[-1].right + 0.7
    for stage in ("tia", "replica"):
        device = Mos("nmos", 3, 0.13, 2, x, 0)
        x_drain = device.x + 0.66
        x_source = device.source_x[1] + 0.45
        box("Metal1", device.source_x[0], device.source_y - 0.14, x_source + 0.2, device.source_y + 0.14)
        via(2, x_drain, device.drain_y)
        wire("Metal3", x_drain, device.drain_y, x_drain, TRACKS["in_" + stage], 0.4)
        via(3, x_drain, TRACKS["in_" + stage])
        landings["in_" + stage].append(x_drain)
        stack(1, 3, x_source, device.source_y)
        wire("Metal3", x_source, device.source_y, x_source, TRACKS["out_" + stage], 0.4)
        via(3, x_source, TRACKS["out_" + stage])
        landings["out_" + stage].append(x_source)
        feedback[stage] = device
        x = x_source + 0.9
    gate_left, gate_right = feedback["tia"].gate_x[0], feedback["replica"].gate_x[1]
    box("Metal1", gate_left, feedback["tia"].gate_y - 0.13, gate_right, feedback["tia"].gate_y + 0.13)
    vg = ((feedback["tia"].right + feedback["replica"].left) / 2, feedback["tia"].gate_y)
    stack(1, 3, *vg)

    # Rf strips, TIA under replica, with a dummy strip on each outer side
    strip_left = columns[0] - 3.2
    strips = {}
    for index, name in enumerate(["dummy_top", "replica", "tia", "dummy_bottom"]):
        strips[name] = Resistor(2, 26, strip_left, -2.0 - 0.4 - 2.4 - index * 3.0, horizontal=True)
    for stage, reach in (("tia", 0.6), ("replica", 1.3)):
        (x_left, y_left), (x_right, y_right) = strips[stage].heads
        for head, x, y, track in ((x_left, x_left - reach, y_left, "in_" + stage),
                                  (x_right, x_right + reach, y_right, "out_" + stage)):
            wire("Metal1", head, y, x, y, 0.3)
            stack(1, 3, x, y)
            wire("Metal3", x, y, x, TRACKS[track], 0.4)
            via(3, x, TRACKS[track])
            landings[track].append(x)
    # Tie both ends of each dummy strip to the substrate taps
    bottom = strips["dummy_bottom"].box[1] - 0.4
    substrate_tap(left, bottom - 0.5, right, bottom)
    vss_bottom = (left, bottom - 0.5, right, bottom)
    for head in strips["dummy_top"].head_boxes:
        box("Metal1", head[0], head[3] - 0.1, head[2], -1.35)
    for head in strips["dummy_bottom"].head_boxes:
        box("Metal1", head[0], bottom - 0.25, head[2], head[1] + 0.1)
    return {"vss_top": vss_top, "vss_bottom": vss_bottom, "landings": landings, "columns": columns, "pmos": pmos, "nmos": nmos, "feedback": feedback, "strips": strips, "vg": vg}


def draw_dummy_cap(x_right, y_track, vdda_point):
    """Photodiode dummy on rep_in: a MIM of about 49 fF, top plate to the track, bottom plate to vdda."""
    size = 5.64
    x_cap, y_cap = x_right - 4.0 - size, y_track - size / 2

    # Bring the top plate out to an island of Metal5 and down to the track
    x_island = x_right - 1.2
    mim(size, x_cap, y_cap, (x_island, y_track))
    via(4, x_island, y_track)

    # Join the bottom plate to the vdda rail through a Metal5 arm
    x_vdda, y_vdda = vdda_point
    box("Metal5", x_cap - 0.6, y_cap + size, x_cap + size + 0.6, y_vdda + 0.5)
    box("Metal5", x_cap - 0.6, y_vdda - 0.5, x_vdda + 0.5, y_vdda + 0.5)
    stack(1, 5, x_vdda, y_vdda, 2, 2)
    return x_island



def centroid_row(w, l, ng, x, y, pitch, rail_y, gap=0.4):
    """Dummy, A, B, B, A, dummy. Returns the row; A and B share one source rail.

    A1 and B2 are flipped, so that A1 and B1 face each other with their sources and
    both B drains sit side by side in the middle. The dummies stand gap further out,
    away from the A drains that face them.
    """
    places = [x - gap, x + pitch, x + 2 * pitch, x + 3 * pitch, x + 4 * pitch, x + 5 * pitch + gap]
    row = [Mos("nmos", w, l, ng, place, y, dummy=index in (0, 5), flip=index in (1, 3))
           for index, place in enumerate(places)]
    a1, a2 = row[1], row[4]
    box("Metal1", a1.source_x[0], a1.source_y - 0.14, a2.source_x[1], a1.source_y + 0.14)

    # Tie each dummy down to the vss rail through its first strip
    for dummy in (row[0], row[5]):
        first = dummy.strips[0]
        box("Metal1", first[0], rail_y, first[2], a1.gate_y)
    return row


def gate_drop(device, track_y):
    """Drops a gate on Metal2 from under its fingers to a Metal3 track below. Returns its x."""
    x = sum(device.gate_x) / 2
    via(1, x, device.gate_y)
    wire("Metal2", x, device.gate_y, x, track_y, 0.4)
    via(2, x, track_y)
    return x


def centroid_gates(row, upper_y, lower_y):
    """Drops the A gates to upper_y and the B gates to lower_y. Returns their x."""
    gates_a = [gate_drop(device, upper_y) for device in (row[1], row[4])]
    gates_b = [gate_drop(device, lower_y) for device in (row[2], row[3])]
    return gates_a, gates_b


def draw_slicer(x0, y0):
    """Draws the slicer with its lower left corner at x0, y0 and returns its terminals.

    A terminal is (metal, (x, y)) on the outline and a rail is (metal, (x1, y1, x2, y2)).
    The outline itself is (x1, y1, x2, y2).
    """
    tail_x = x0 + 29.6
    width = tail_x - x0 + 14.8
    row_y, stage_row_y = y0 + 2.4, y0 + 4.8
    upper_y, lower_y = y0 + 1.6, y0 + 0.9
    stage_upper_y, stage_lower_y = y0 + 4.0, y0 + 2.6

    # Place the loads in three banks over their pairs
    first_bank = bank(1, [x0 + 1.08 + 1.4 * index for index in range(5)], [18, 15.2, 18, 18, 18], y0 + 7.9)
    second_bank = bank(1, [x0 + 11.36 + 1.4 * index for index in range(4)], [17] * 4, y0 + 8.0)
    third_bank = bank(1, [x0 + 17.56 + 1.4 * index for index in range(8)], [17] * 8, y0 + 8.0)
    tail_resistor, r2, r1 = first_bank[1], first_bank[2], first_bank[3]
    loads = {"a1p": second_bank[1], "a1m": second_bank[2], "a2m": third_bank[1], "a2p": third_bank[2],
             "limp": third_bank[5], "limm": third_bank[6]}
    dummies = [first_bank[0], first_bank[4], second_bank[0], second_bank[3]] + [third_bank[i] for i in (0, 3, 4, 7)]
    height = round(max(strip.box[3] for strip in first_bank) - y0 + 0.83, 2)

    # Place the supply rails and the substrate tap
    box("Metal1", x0, y0, x0 + width, y0 + 0.5)
    substrate_tap(x0 + 0.3, y0 + 0.1, x0 + width - 0.3, y0 + 0.4)
    box("Metal1", x0, y0 + height - 0.5, x0 + width, y0 + height)

    # Tie the loads and the bank dummies to vdda
    for strip in [r1, r2] + list(loads.values()) + dummies:
        head = strip.head_boxes[1]
        box("Metal1", head[0], head[3] - 0.1, head[2], y0 + height - 0.4)
    for strip in dummies:
        (x, bottom), (_, top) = strip.heads
        via(1, x, bottom)
        via(1, x, top)
        wire("Metal2", x, bottom, x, top, 0.3)

    # Tie the tail resistor's top end to vss down the left edge
    strap_x = x0 + 0.45
    tail_top = tail_resistor.heads[1]
    stack(1, 3, *tail_top)
    wire("Metal3", strap_x, tail_top[1], tail_top[0], tail_top[1], 0.3)
    stack(1, 3, strap_x, tail_top[1])
    via(1, strap_x, y0 + 0.25)
    wire("Metal2", strap_x, y0 + 0.25, strap_x, tail_top[1], 0.3)

    # Place the first pair as dummy, A, B, B, A, dummy
    first = centroid_row(4, 0.15, 1, x0 + 1.3, row_y, 1.04, y0 + 0.4)
    a1, b1, b2, a2 = first[1:5]
    drain_y = a1.drain_y

    # Route both inputs at equal length to their gates
    gates_a, gates_b = centroid_gates(first, upper_y, lower_y)
    drop_a, drop_b = a1.gate_y - upper_y, a1.gate_y - lower_y
    length = max(gates_a[1] + 2 * drop_a, gates_b[1] + 2 * drop_b)
    wire("Metal3", x0 + 0.15, upper_y, length - 2 * drop_a, upper_y, 0.3)
    wire("Metal3", x0 + 0.15, lower_y, length - 2 * drop_b, lower_y, 0.3)

    # Raise t1 from the source rail to the tail resistor
    t1_x = tail_resistor.heads[0][0]
    box("Metal1", t1_x - 0.15, a1.source_y, t1_x + 0.15, tail_resistor.heads[0][1])

    # Join the outer drains for n1m
    n1m_y, n1m_x = a1.source_y, x0 + 8.0
    for device in (a1, a2):
        x = sum(device.drain_x) / 2
        via(2, x, drain_y)
        wire("Metal3", x, drain_y, x, n1m_y, 0.4)
    wire("Metal3", sum(a1.drain_x) / 2, n1m_y, n1m_x, n1m_y, 0.3)
    r1_x, head_y = r1.heads[0]
    wire("Metal3", r1_x, n1m_y, r1_x, head_y, 0.3)
    stack(1, 3, r1_x, head_y)

    # Join the inner drains for n1p and take it over R1 on Metal4
    n1p_y, n1p_x = y0 + 8.9, x0 + 9.5
    box("Metal2", b1.drain_x[0], drain_y - 0.2, b2.drain_x[1], drain_y + 0.2)
    r2_x = r2.heads[0][0]
    via(1, r2_x, head_y)
    wire("Metal2", r2_x, drain_y, r2_x, n1p_y, 0.3)
    stack(2, 4, r2_x, n1p_y)
    wire("Metal4", r2_x, n1p_y, n1p_x, n1p_y, 0.3)
    via(3, n1p_x, n1p_y)

    # Place stage 1 as dummy, A, B, B, A, dummy
    second = centroid_row(1, 0.13, 1, x0 + 10.2, stage_row_y, 1.04, y0 + 0.4)
    c1, d1, d2, c2 = second[1:5]
    stage_drain_y = c1.drain_y

    # Drop n1p and n1m to stage 1's gates
    gates_c, gates_d = centroid_gates(second, stage_upper_y, stage_lower_y)
    wire("Metal3", n1p_x, n1p_y, n1p_x, stage_upper_y, 0.3)
    wire("Metal3", n1p_x, stage_upper_y, gates_c[1], stage_upper_y, 0.3)
    wire("Metal3", n1m_x, n1m_y, n1m_x, stage_lower_y, 0.3)
    wire("Metal3", n1m_x, stage_lower_y, gates_d[1], stage_lower_y, 0.3)

    # Join the outer drains for a1m
    a1m_y, a1m_x = c1.source_y, x0 + 16.9
    for device in (c1, c2):
        x = sum(device.drain_x) / 2
        via(2, x, stage_drain_y)
        wire("Metal3", x, stage_drain_y, x, a1m_y, 0.4)
    wire("Metal3", sum(c1.drain_x) / 2, a1m_y, a1m_x, a1m_y, 0.3)
    x, load_y = loads["a1m"].heads[0]
    wire("Metal3", x, a1m_y, x, load_y, 0.3)
    stack(1, 3, x, load_y)

    # Join the inner drains for a1p and take it over a1m on Metal4
    a1p_y, a1p_x = y0 + 7.7, x0 + 18.3
    box("Metal2", d1.drain_x[0], stage_drain_y - 0.2, d2.drain_x[1], stage_drain_y + 0.2)
    x = loads["a1p"].heads[0][0]
    wire("Metal2", x, stage_drain_y, x, load_y, 0.3)
    via(1, x, load_y)
    stack(2, 4, x, a1p_y)
    wire("Metal4", x, a1p_y, a1p_x, a1p_y, 0.3)
    via(3, a1p_x, a1p_y)

    # Place stage 2 as XM1 (a1p in, a2m out) and XM2 (a1m in, a2p out)
    stage2 = [Mos("nmos", 2, 0.13, 2, x0 + 19.0 + 1.56 * index, stage_row_y) for index in range(2)]
    stage3 = [Mos("nmos", 2, 0.13, 2, x0 + 24.4 + 1.56 * index, stage_row_y) for index in range(2)]
    for pair in (stage2, stage3):
        box("Metal1", pair[0].source_x[0], pair[0].source_y - 0.14, pair[1].source_x[1], pair[0].source_y + 0.14)
    pair_drain_y = stage2[0].drain_y

    # Drop a1p and a1m to stage 2's gates
    wire("Metal3", a1p_x, a1p_y, a1p_x, stage_upper_y, 0.3)
    wire("Metal3", a1p_x, stage_upper_y, gate_drop(stage2[0], stage_upper_y), stage_upper_y, 0.3)
    wire("Metal3", a1m_x, a1m_y, a1m_x, stage_lower_y, 0.3)
    wire("Metal3", a1m_x, stage_lower_y, gate_drop(stage2[1], stage_lower_y), stage_lower_y, 0.3)

    # Raise a2m and take it over XM2 on Metal4
    a2m_y, a2m_x = y0 + 7.7, x0 + 23.6
    x = sum(stage2[0].drain_x) / 2
    via(2, x, pair_drain_y)
    wire("Metal3", x, pair_drain_y, x, load_y, 0.3)
    stack(1, 3, x, load_y)
    via(3, x, a2m_y)
    wire("Metal4", x, a2m_y, a2m_x, a2m_y, 0.3)
    via(3, a2m_x, a2m_y)

    # Raise a2p and run its drain bus out on Metal2
    a2p_x = x0 + 22.4
    x = sum(stage2[1].drain_x) / 2
    wire("Metal2", x, pair_drain_y, x, load_y, 0.3)
    via(1, x, load_y)
    wire("Metal2", x, pair_drain_y, a2p_x, pair_drain_y, 0.3)
    wire("Metal2", a2p_x, pair_drain_y, a2p_x, stage_lower_y, 0.3)
    via(2, a2p_x, stage_lower_y)

    # Drop a2m and a2p to stage 3's gates, XM2 (a2m in, limp out) first
    wire("Metal3", a2m_x, a2m_y, a2m_x, stage_upper_y, 0.3)
    wire("Metal3", a2m_x, stage_upper_y, gate_drop(stage3[0], stage_upper_y), stage_upper_y, 0.3)
    wire("Metal3", a2p_x, stage_lower_y, gate_drop(stage3[1], stage_lower_y), stage_lower_y, 0.3)

    # Raise limp and limm to their loads
    risers = {}
    for net, device in (("limp", stage3[0]), ("limm", stage3[1])):
        x = sum(device.drain_x) / 2
        via(2, x, pair_drain_y)
        wire("Metal3", x, pair_drain_y, x, load_y, 0.3)
        stack(1, 4, x, load_y)
        risers[net] = x

    # Place the tail rows for stage 3, stage 2, stage 1 and the converter
    tails = {stage: Mos("nmos", 20, 1.0, 10, tail_x, y0 + y) for stage, y in ((3, 1.3), (2, 5.05), (1, 8.8))}
    converter_tail = Mos("nmos", 20, 1.0, 10, tail_x, y0 + 12.55)

    # Tie the tail sources to vss on the right
    n_row_y, p_row_y = y0 + 16.4, y0 + 19.6
    vss_x = x0 + width - 0.5
    box("Metal1", vss_x, y0, vss_x + 0.3, n_row_y + 2.15)
    for tail in list(tails.values()) + [converter_tail]:
        box("Metal1", tail.source_x[1], tail.source_y - 0.14, vss_x, tail.source_y + 0.14)

    # Join the tail gates to ntail
    ntail_x = tail_x + 13.3
    for tail in list(tails.values()) + [converter_tail]:
        via(1, ntail_x, tail.gate_y)
    wire("Metal2", ntail_x, tails[3].gate_y, ntail_x, converter_tail.gate_y, 0.3)
    via(2, ntail_x, tails[3].gate_y)
    wire("Metal3", ntail_x, y0 + 0.15, ntail_x, tails[3].gate_y, 0.3)

    # Join stage 3's sources to its tail row
    rail_end = tail_x - 0.6
    source_y = stage3[1].source_y
    box("Metal1", stage3[1].source_x[1], source_y - 0.14, rail_end + 0.155, source_y + 0.14)
    via(1, rail_end, source_y)
    wire("Metal2", rail_end, source_y, rail_end, tails[3].drain_y, 0.3)
    wire("Metal2", rail_end, tails[3].drain_y, tails[3].drain_x[0], tails[3].drain_y, 0.3)

    # Carry the tails of stages 1 and 2 on Metal5, above the signal wiring, to keep the
    # common-mode nodes off the outputs
    stage2_rail = stage2[0].source_x[0]
    box("Metal1", x0 + 18.8, source_y - 0.14, stage2_rail, source_y + 0.14)
    for stage, rail_x, tab_y in ((1, c1.source_x[0] + 0.07, y0 + 7.4), (2, x0 + 18.98, y0 + 7.1)):
        box("Metal1", rail_x - 0.155, source_y, rail_x + 0.155, tab_y + 0.155)
        stack(1, 5, rail_x, tab_y)
        target = (tails[stage].drain_x[0] + 0.5, tails[stage].drain_y)
        wire("Metal5", rail_x, tab_y, rail_x, target[1], 0.3)
        wire("Metal5", rail_x, target[1], target[0], target[1], 0.3)
        stack(2, 5, *target)

    # Place the converter: pair, diodes and mirror copies in columns db, da, dn, conv
    column_db = tail_x + 0.76
    column_da = column_db + 1.56
    column_dn = column_da + 2.07
    column_conv = column_dn + 2.15
    m6 = Mos("nmos", 2.5, 0.13, 2, column_db - 0.66, n_row_y)
    m5 = Mos("nmos", 2.5, 0.13, 2, column_da - 0.66, n_row_y)
    m11 = Mos("nmos", 1, 0.13, 1, column_dn - 0.66, n_row_y)
    m12 = Mos("nmos", 2.3, 0.13, 2, column_conv - 0.66, n_row_y)
    m8 = Mos("pmos", 2, 0.13, 2, column_db - 0.66, p_row_y)
    m7 = Mos("pmos", 2, 0.13, 2, column_da - 0.66, p_row_y)
    m10 = Mos("pmos", 2, 0.13, 2, column_dn - 0.66, p_row_y)
    m9 = Mos("pmos", 4, 0.13, 4, column_conv - 1.17, p_row_y)

    # Join t3 to the pair's sources
    t3_x = column_da + 1.0
    box("Metal1", m6.source_x[0], m6.source_y - 0.14, t3_x + 0.155, m6.source_y + 0.14)
    via(1, t3_x, m6.source_y)
    wire("Metal2", t3_x, converter_tail.drain_y, t3_x, m6.source_y, 0.3)

    # Take limm and limp up to the pair's gates
    # limm turns right first, so that the two risers stay 3 um apart.
    limp_y = m5.gate_y - 1.5
    limm_x = x0 + 28.4
    wire("Metal4", risers["limm"], load_y, limm_x, load_y, 0.3)
    wire("Metal4", limm_x, load_y, limm_x, m6.gate_y, 0.3)
    wire("Metal4", limm_x, m6.gate_y, column_db, m6.gate_y, 0.3)
    via(3, column_db, m6.gate_y)
    wire("Metal4", risers["limp"], load_y, risers["limp"], limp_y, 0.3)
    via(4, risers["limp"], limp_y)
    wire("Metal5", risers["limp"], limp_y, column_da, limp_y, 0.3)
    stack(3, 5, column_da, limp_y)
    wire("Metal3", column_da, limp_y, column_da, m5.gate_y, 0.3)
    for column in (column_db, column_da):
        stack(1, 3, column, m6.gate_y)

    # Route da, db, dn and conv up their columns, closing the diodes on their gates
    for column, bottom, top in ((column_db, m6.drain_y, m8.drain_y), (column_da, m5.drain_y, m7.drain_y),
                                (column_dn, m11.gate_y, m10.drain_y), (column_conv, m12.drain_y, m9.drain_y)):
        wire("Metal2", column, bottom, column, top, 0.3)
    stack(1, 3, column_db, m8.gate_y)
    via(1, column_da, m7.gate_y)
    via(1, column_dn, m11.gate_y)

    # Join the gates: da on XM7 and XM10, dn on XM11 and XM12, db over to XM9
    box("Metal1", m7.gate_x[0], m7.gate_y - 0.13, m10.gate_x[1], m7.gate_y + 0.13)
    box("Metal1", m11.gate_x[0], m11.gate_y - 0.13, m12.gate_x[1], m11.gate_y + 0.13)
    db_x = column_conv - 0.8
    box("Metal1", db_x - 0.155, m9.gate_y - 0.13, m9.gate_x[0] + 0.05, m9.gate_y + 0.13)
    stack(1, 3, db_x, m9.gate_y)
    wire("Metal3", column_db, m8.gate_y, db_x, m8.gate_y, 0.3)

    # Tie the mirror sources and its well to vdda
    box("Metal1", m8.source_x[0], m8.source_y - 0.14, m9.source_x[1], m8.source_y + 0.14)
    well_tap(m8.source_x[0], p_row_y + 2.4, m9.source_x[1], p_row_y + 2.8)
    box("NWell", m8.x - 0.31, p_row_y - 0.31, m9.right + 0.38, p_row_y + 3.04)
    box("Metal1", m8.source_x[0], m8.source_y, m9.source_x[1], y0 + height - 0.4)

    # Tie the NMOS mirror's sources to vss, bridging the rails of different heights between devices
    rail_bottom, rail_top = m11.source_y - 0.14, m12.source_y + 0.14
    box("Metal1", m11.source_x[0], rail_bottom, m12.source_x[0] + 0.1, rail_top)
    box("Metal1", m12.source_x[1] - 0.1, rail_bottom, vss_x + 0.3, rail_top)

    # Place the output inverter on vddd
    inverter_x = column_conv + 3.9
    n1 = Mos("nmos", 1, 0.13, 1, inverter_x - 0.66, n_row_y)
    p1 = Mos("pmos", 2, 0.13, 2, inverter_x - 0.66, p_row_y)

    # Tie the inverter PMOS source and its well to vddd
    well_tap(inverter_x - 0.8, p_row_y + 2.4, inverter_x + 0.8, p_row_y + 2.8)
    box("Metal1", p1.source_x[0], p1.source_y, p1.source_x[1], p_row_y + 2.6)
    box("NWell", inverter_x - 1.04, p_row_y - 0.31, inverter_x + 1.04, p_row_y + 3.04)
    vddd_y = p_row_y + 2.6
    stack(1, 3, inverter_x + 0.5, vddd_y)
    wire("Metal3", inverter_x + 0.5, vddd_y, x0 + width - 0.15, vddd_y, 0.3)

    # Route conv to the inverter gates
    conv_x = column_conv + 2.0
    via(2, column_conv, m12.drain_y)
    wire("Metal3", column_conv, m12.drain_y, conv_x, m12.drain_y, 0.3)
    for device in (n1, p1):
        box("Metal1", conv_x - 0.155, device.gate_y - 0.13, device.gate_x[1], device.gate_y + 0.13)
        stack(1, 3, conv_x, device.gate_y)
    wire("Metal3", conv_x, n1.gate_y, conv_x, p1.gate_y, 0.3)

    # Route out to the right edge
    out_y = n_row_y + 2.45
    wire("Metal2", inverter_x, n1.drain_y, inverter_x, p1.drain_y, 0.3)
    via(2, inverter_x, out_y)
    wire("Metal3", inverter_x, out_y, x0 + width - 0.15, out_y, 0.3)

    return {
        "outline": (x0, y0, x0 + width, y0 + height),
        "inp": ("Metal3", (x0, upper_y)),
        "inn": ("Metal3", (x0, lower_y)),
        "out": ("Metal3", (x0 + width, out_y)),
        "ntail": ("Metal3", (ntail_x, y0)),
        "vddd": ("Metal3", (x0 + width, vddd_y)),
        "vdda": ("Metal1", (x0, y0 + height - 0.5, x0 + width, y0 + height)),
        "vss": ("Metal1", (x0, y0, x0 + width, y0 + 0.5)),
    }


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rx_core.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    # stages, dummy capacitor and slicer
    stages = draw_stages(0)
    x_island = draw_dummy_cap(-0.3, TRACKS["in_replica"], (0.6, P_ROW_Y + 2.45))
    stages["landings"]["in_replica"].append(x_island)
    x_slicer, y_slicer = 37.0, -14.73
    slicer = draw_slicer(x_slicer, y_slicer)

    # Carry both stage outputs down to the slicer inputs at equal length
    for track, port, x in (("out_tia", "inn", 35.5), ("out_replica", "inp", 36.2)):
        y_input = slicer[port][1][1]
        via(3, x, TRACKS[track])
        stages["landings"][track].append(x)
        wire("Metal3", x, TRACKS[track], x, y_input, 0.4)
        wire("Metal3", x, y_input, x_slicer + 0.15, y_input, 0.3)
    for track, points in stages["landings"].items():
        wire("Metal4", min(points), TRACKS[track], max(points), TRACKS[track], 0.4)

    # Join the supply rails of the stages and the slicer
    vdda_rail = (stages["pmos"][-1].source_x[1], P_ROW_Y + 2.45)
    vdda_slicer = slicer["vdda"][1]
    wire("Metal1", vdda_rail[0] - 0.2, vdda_rail[1], 36.6, vdda_rail[1], 0.4)
    wire("Metal1", 36.6, vdda_rail[1], 36.6, (vdda_slicer[1] + vdda_slicer[3]) / 2, 0.4)
    wire("Metal1", 36.6, (vdda_slicer[1] + vdda_slicer[3]) / 2, x_slicer + 0.2, (vdda_slicer[1] + vdda_slicer[3]) / 2, 0.4)
    vss_strip = stages["vss_bottom"]
    box("Metal1", vss_strip[2] - 0.2, vss_strip[1] + 0.02, x_slicer + 0.2, vss_strip[3] - 0.02)

    # tap ring
    outline = top.dbbox()
    ring = (outline.left - 1.2, outline.bottom - 1.2, outline.right + 1.2, outline.top + 1.2)
    draw_ring(*ring)

    # Join every substrate strip and the slicer's rail to the ring in metal
    for strip in (stages["vss_top"], stages["vss_bottom"]):
        box("Metal1", ring[0] + 0.3, strip[1] + 0.02, strip[0] + 0.3, strip[3] - 0.02)
    for x in (x_slicer + 2.0, x_slicer + 13.0, x_slicer + 24.0, x_slicer + 35.0, 10.0, 20.0):
        box("Metal1", x, ring[1] + 0.3, x + 0.5, y_slicer + 0.3)

    # port labels
    label("Metal4", "pd", min(stages["landings"]["in_tia"]) + 0.2, TRACKS["in_tia"])
    label("Metal4", "rep_in", min(stages["landings"]["in_replica"]) + 0.2, TRACKS["in_replica"])
    label("Metal3", "vg", *stages["vg"])
    label("Metal3", "out", slicer["out"][1][0] - 0.2, slicer["out"][1][1])
    label("Metal3", "ntail", slicer["ntail"][1][0], slicer["ntail"][1][1] + 0.2)
    label("Metal3", "vddd", slicer["vddd"][1][0] - 0.2, slicer["vddd"][1][1])
    label("Metal1", "vdda", 3.0, P_ROW_Y + 2.45)
    label("Metal1", "vss", ring[0] + 0.3, (ring[1] + ring[3]) / 2)
    label("Metal4", "tia_out", max(stages["landings"]["out_tia"]) - 0.2, TRACKS["out_tia"])
    label("Metal4", "rep_out", max(stages["landings"]["out_replica"]) - 0.2, TRACKS["out_replica"])

    layout.write(output)
    print(f"layout: wrote {output}")
