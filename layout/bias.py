#!/usr/bin/env python3
# Bias block layout

import os
import sys

from draw import bank, box, draw_ring, label, mim, Mos, short_strip, stack, start, substrate_tap, via, well_tap, wire

layout, top = start("bias")

# Device sizes as w, l, ng in um, the string segment as w, l and the filters as their side
UNIT = (1.4, 1.75, 2)
MIRROR = (4, 8, 1)
MIRROR_CASCODE = (32, 1, 4)
SINK_DIODE = (2, 3, 1)
TAIL_DIODE = (2, 1, 1)
PC_SINK = (1.6, 1, 1)
PB_SWITCH = (3.75, 0.13, 1)
PB_CASCODE = (2, 0.13, 2)
NB_SWITCH = (3, 0.13, 1)
NB_CASCODE = (1.3, 0.13, 2)
REPLICA = (0.64, 0.13, 2)
SEGMENT = (0.5, 7.5)
SEGMENTS = 10
FILTERS = {"pb": 20, "pc": 26, "nb": 20, "ntail": 20}
UNIT_COUNTS = {"pb_drain": 20, "nb_drain": 16, "ntail": 10}

# Floorplan
UNIT_PITCH = 5.0
UNIT_COLUMNS = 12
ROW_PITCH = 4.6
UNIT_TRACKS = {"ntail": 2.3, "pb_drain": 3.0, "nb_drain": 3.7}
CHANNEL = ["vss", "vdda", "pc_source", "ntail", "nb", "pc", "pb"]
TRACK_PITCH = 0.8
WELL_X = (-1.5, -1.0)


def active_width(l, ng):
    """Active width of a kit MOS PCell."""
    return 0.68 + ng * l + (ng - 1) * 0.38


# Drain collectors just past the last dummy unit, nearest track first
UNITS_RIGHT = UNIT_PITCH * (UNIT_COLUMNS + 1) + active_width(UNIT[1], UNIT[2])
COLLECTORS = {net: UNITS_RIGHT + 0.84 + 0.7 * index for index, net in enumerate(UNIT_TRACKS)}


def interleave(counts, slots):
    """Spreads the units of every net evenly over the slots, the largest shortfall first."""
    total = sum(counts.values())
    placed = {net: 0 for net in counts}
    order = []
    for index in range(slots):
        if index >= total:
            order.append(None)
            continue
        net = max(counts, key=lambda name: counts[name] * (index + 1) / total - placed[name])
        placed[net] += 1
        order.append(net)
    return order


def draw_mirror():
    """Reference and copies in one row, cascodes in the row above, each row between two dummies."""
    w, l, ng = MIRROR
    pitch = active_width(l, ng) + 0.72
    names = ["dummy", "copy0", "reference", "copy1", "dummy"]
    columns = [pitch * index for index in range(5)]
    mirror = [Mos("nmos", w, l, ng, x, 0, dummy=name == "dummy") for x, name in zip(columns, names)]

    cw, cl, cng = MIRROR_CASCODE
    offset = (active_width(l, ng) - active_width(cl, cng)) / 2
    copy_y = mirror[0].top + 0.6
    cascode_y = copy_y + 1.0
    cascode = [Mos("nmos", cw, cl, cng, x + offset, cascode_y, dummy=name == "dummy")
               for x, name in zip(columns, names)]

    # rails, gate bars and dummy ties
    box("Metal1", mirror[0].source_x[0], mirror[0].source_y - 0.14, mirror[-1].source_x[1], mirror[0].source_y + 0.14)
    for row in (mirror, cascode):
        gate_y = row[1].gate_y
        box("Metal1", row[1].gate_x[0], gate_y - 0.13, row[3].gate_x[1], gate_y + 0.13)
    for dummy in (cascode[0], cascode[-1]):
        first = dummy.strips[0]
        box("Metal1", first[0], mirror[0].source_y, first[2], dummy.gate_y)

    # Raise each mirror drain to its cascode's source rail
    risers = []
    for low, high in zip(mirror[1:4], cascode[1:4]):
        x = (low.strips[-1][0] + low.strips[-1][2]) / 2
        wire("Metal2", x, low.drain_y, x, high.source_y, 0.3)
        via(1, x, high.source_y)
        box("Metal1", high.source_x[1] - 0.1, high.source_y - 0.14, x + 0.155, high.source_y + 0.14)
        risers.append(x)

    # Join the two copies' drains on copy_low
    for x in (risers[0], risers[2]):
        via(2, x, copy_y)
    wire("Metal3", risers[0], copy_y, risers[2], copy_y, 0.3)

    # ibias: the reference cascode's drain down to both gate bars
    ibias_x = columns[2] + active_width(l, ng) / 2
    for row in (mirror, cascode):
        via(1, ibias_x, row[2].gate_y)
    wire("Metal2", ibias_x, mirror[2].gate_y, ibias_x, cascode[2].gate_y, 0.4)
    via(2, ibias_x, cascode[2].gate_y)
    via(2, ibias_x, cascode[2].drain_y)
    wire("Metal3", ibias_x, cascode[2].gate_y, ibias_x, cascode[2].drain_y, 0.3)

    # pb risers from the copy cascodes
    pb_x = [columns[index] + active_width(l, ng) / 2 for index in (1, 3)]
    for x, device in zip(pb_x, (cascode[1], cascode[3])):
        via(2, x, device.drain_y)
    return {"right": mirror[-1].right, "top": cascode[0].top, "vss_y": mirror[0].source_y,
            "vss_left": mirror[0].source_x[0], "vss_right": mirror[-1].source_x[1] - 0.1,
            "pb": [(x, cascode[1].drain_y) for x in pb_x],
            "ibias": (ibias_x, (cascode[2].gate_y + cascode[2].drain_y) / 2)}


def draw_diodes(x0, rail_y, rail_left):
    """Sink diode XMD and tail diode XMTD with XMBS, each group between dummies of its own length."""
    devices = {}
    x = x0
    for name, size, dummy, gap in (("left_sink", SINK_DIODE, True, 0.6), ("sink", SINK_DIODE, False, 0.6),
                                   ("right_sink", SINK_DIODE, True, 1.0), ("left_tail", TAIL_DIODE, True, 0.6),
                                   ("tail", TAIL_DIODE, False, 0.6), ("pc_sink", PC_SINK, False, 0.6),
                                   ("right_tail", TAIL_DIODE, True, 0)):
        w, l, ng = size
        devices[name] = Mos("nmos", w, l, ng, x, rail_y - 0.86 - w / ng, dummy=dummy)
        x += active_width(l, ng) + gap
    right = devices["right_tail"].source_x[1]
    box("Metal1", rail_left, rail_y - 0.14, right, rail_y + 0.14)

    # Close both diodes from drain to gate
    risers = {}
    for name, net in (("sink", "nb"), ("tail", "ntail")):
        device = devices[name]
        x_drain = (device.strips[-1][0] + device.strips[-1][2]) / 2
        x_gate = device.gate_x[1] - 0.2
        via(1, x_gate, device.gate_y)
        wire("Metal2", x_gate, device.gate_y, x_drain, device.gate_y, 0.4)
        wire("Metal2", x_drain, device.gate_y, x_drain, device.drain_y, 0.3)
        via(2, x_drain, device.drain_y)
        risers[net] = (x_drain, device.drain_y)

    # XMBS shares the tail gate
    tail, sink = devices["tail"], devices["pc_sink"]
    box("Metal1", tail.gate_x[1] - 0.3, tail.gate_y - 0.13, sink.gate_x[1], sink.gate_y + 0.13)
    x_drain = (sink.strips[-1][0] + sink.strips[-1][2]) / 2
    via(2, x_drain, sink.drain_y)
    risers["pc"] = (x_drain, sink.drain_y)
    return risers, right


def draw_string(x0, y0, strip_y):
    """Cascode gate string: ten rppd segments in a meander between two dummy segments."""
    w, l = SEGMENT
    strips = bank(w, [x0 + 0.9 * index for index in range(SEGMENTS + 2)], [l] * (SEGMENTS + 2), y0)

    # Join the segments, odd joints at the bottom
    for joint in range(1, SEGMENTS):
        end = 0 if joint % 2 else 1
        left, right = strips[joint].head_boxes[end], strips[joint + 1].head_boxes[end]
        box("Metal1", left[0], left[1], right[2], left[3])

    # Short each dummy across its heads and tie it to the substrate strip
    for strip in (strips[0], strips[-1]):
        short_strip(strip)
        head = strip.head_boxes[0]
        box("Metal1", head[0], strip_y, head[2], head[3])

    # Raise both free ends
    ends = {"vdda": strips[1].heads[1], "pc_source": strips[SEGMENTS].heads[1]}
    for x, y in ends.values():
        stack(1, 3, x, y)
    return ends, strips[-1].box[2]


def draw_units(y0):
    """Unit sources in rows between dummies, their drains on three tracks above each row."""
    w, l, ng = UNIT
    rows = -(-sum(UNIT_COUNTS.values()) // UNIT_COLUMNS)
    slots = interleave(UNIT_COUNTS, rows * UNIT_COLUMNS)

    # Leave the spare slots at the ends of the upper rows
    spare = slots.count(None)
    slots = [net for net in slots if net]
    for row in range(rows - spare, rows):
        slots.insert(row * UNIT_COLUMNS + UNIT_COLUMNS - 1, None)

    levels = []
    for row in range(rows):
        y = y0 + row * ROW_PITCH
        nets = [None] + slots[row * UNIT_COLUMNS:(row + 1) * UNIT_COLUMNS] + [None]
        units = [Mos("pmos", w, l, ng, UNIT_PITCH * column, y, dummy=net is None) for column, net in enumerate(nets)]
        active = [unit for unit, net in zip(units, nets) if net]

        # rails with their well tap strip, gate bar and pSD
        box("Metal1", WELL_X[0], units[0].source_y - 0.14, units[-1].source_x[1], units[0].source_y + 0.14)
        tap_y = units[0].source_y + 0.35
        well_tap(WELL_X[1] + 0.3, tap_y, units[-1].right, tap_y + 0.5)
        box("Metal1", WELL_X[0] + 0.02, units[0].source_y - 0.14, units[-1].source_x[1], tap_y + 0.48)
        box("Metal1", active[0].gate_x[0], units[0].gate_y - 0.13, active[-1].gate_x[1], units[0].gate_y + 0.13)
        box("pSD", units[0].x - 0.18, y - 0.3, units[-1].right + 0.25, y + w / ng + 0.3)

        # drains up to their tracks
        for unit, net in zip(units, nets):
            if net:
                x = unit.strips[1][0] + 0.08
                track_y = y + UNIT_TRACKS[net]
                via(2, x, unit.drain_y)
                wire("Metal3", x, unit.drain_y, x, track_y, 0.3)
                via(3, x, track_y)
        for net, offset in UNIT_TRACKS.items():
            xs = [unit.strips[1][0] + 0.08 for unit, name in zip(units, nets) if name == net]
            wire("Metal4", min(xs), y + offset, COLLECTORS[net], y + offset, 0.3)
            via(3, COLLECTORS[net], y + offset)
        levels.append({"y": y, "gate_y": units[0].gate_y, "top": tap_y + 0.5})
        spine_x = active[0].gate_x[0] + 0.35

    # pb spine down the first column
    for level in levels:
        via(1, spine_x, level["gate_y"])

    # well tap column
    well_tap(WELL_X[0], y0, WELL_X[1], levels[-1]["top"])
    return levels, spine_x


def draw_cascodes(x0, y0):
    """Dummy switches and cascode copies of the DAC, with the replica diode XMB between them."""
    devices = {}
    x = x0
    for name, size, gap, flip in (("pb_switch", PB_SWITCH, 1.0, False), ("pb_cascode", PB_CASCODE, 1.1, False),
                                  ("replica", REPLICA, 1.3, False), ("nb_cascode", NB_CASCODE, 1.3, False),
                                  ("nb_switch", NB_SWITCH, 0, True)):
        w, l, ng = size
        devices[name] = Mos("pmos", w, l, ng, x, y0, flip=flip)
        x += active_width(l, ng) + gap
    pb_switch, pb_cascode = devices["pb_switch"], devices["pb_cascode"]
    nb_switch, nb_cascode = devices["nb_switch"], devices["nb_cascode"]
    replica = devices["replica"]

    # Carry each switch drain on Metal2 to its cascode's source rail
    for switch, cascode, x_jog in ((pb_switch, pb_cascode, (pb_switch.right + pb_cascode.left) / 2),
                                   (nb_switch, nb_cascode, (nb_cascode.right + nb_switch.left) / 2)):
        x_pad = sum(switch.drain_x) / 2
        wire("Metal2", x_pad, switch.drain_y, x_jog, switch.drain_y, 0.3)
        wire("Metal2", x_jog, switch.drain_y, x_jog, cascode.source_y, 0.3)
        via(1, x_jog, cascode.source_y)
        box("Metal1", min(x_jog, cascode.source_x[1]), cascode.source_y - 0.14,
            max(x_jog, cascode.source_x[0]), cascode.source_y + 0.14)

    # pc on the joined cascode gates, the replica closed as a diode
    box("Metal1", pb_cascode.gate_x[0], y0 - 0.52, nb_cascode.gate_x[1], y0 - 0.26)
    x_pc = sum(replica.drain_x) / 2
    via(1, x_pc, replica.gate_y)
    wire("Metal2", x_pc, replica.gate_y, x_pc, replica.drain_y, 0.3)

    # replica source out past its right edge
    x_source = replica.right + 0.5
    box("Metal1", replica.source_x[0], replica.source_y - 0.14, x_source + 0.155, replica.source_y + 0.14)
    stack(1, 3, x_source, replica.source_y)

    # switch gates
    for switch in (pb_switch, nb_switch):
        via(1, sum(switch.gate_x) / 2, switch.gate_y)

    # cascode drains
    x_pb, x_nb = sum(pb_cascode.drain_x) / 2, sum(nb_cascode.drain_x) / 2
    via(2, x_pb, pb_cascode.drain_y)
    via(2, x_nb, nb_cascode.drain_y)

    # Bring pb_drain in from the left and nb_drain out to the right of the row
    x_pb_drain = COLLECTORS["pb_drain"]
    box("Metal1", x_pb_drain - 0.155, pb_switch.source_y - 0.14, pb_switch.source_x[0] + 0.1, pb_switch.source_y + 0.14)
    stack(1, 3, x_pb_drain, pb_switch.source_y)
    x_nb_drain = nb_switch.right + 0.6
    box("Metal1", nb_switch.source_x[1] - 0.1, nb_switch.source_y - 0.14, x_nb_drain + 0.155, nb_switch.source_y + 0.14)
    stack(1, 3, x_nb_drain, nb_switch.source_y)
    return {
        "pb": (x_pb, pb_cascode.drain_y), "nb": (x_nb, nb_cascode.drain_y), "pc": (x_pc, replica.gate_y),
        "pc_source": (x_source, replica.source_y),
        "vss": [(sum(switch.gate_x) / 2, switch.gate_y) for switch in (pb_switch, nb_switch)],
        "nb_drain": (x_nb_drain, nb_switch.source_y), "right": nb_switch.right,
    }


def draw_filter(side, x, y, island_y):
    """Gate filter MIM with its top plate out on TopMetal1 to a Metal5 island at its right."""
    x_island = x + side + 0.6 + 0.71 + 0.31
    mim(side, x, y, (x_island, island_y))
    return (x_island, island_y), (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6)


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    # NMOS mirror, diodes and string along the substrate strip
    strip = (-0.5, -1.6, -1.1)
    mirror = draw_mirror()
    diode_risers, diode_right = draw_diodes(mirror["right"] + 1.5, mirror["vss_y"], mirror["vss_right"])
    ends, string_right = draw_string(diode_right + 0.9, 0, strip[1] + 0.1)
    substrate_tap(strip[0], strip[1], string_right, strip[2])
    print(f"layout: mirror, diodes and a string of {SEGMENTS} segments between 2 dummies")

    # channel of Metal4 tracks
    channel_y = mirror["top"] + 1.0
    tracks = {net: channel_y + TRACK_PITCH * index for index, net in enumerate(CHANNEL)}

    # PMOS units and the cascode row beside them
    units_y = tracks[CHANNEL[-1]] + 1.4
    levels, spine_x = draw_units(units_y)
    cascodes = draw_cascodes(COLLECTORS["nb_drain"] + 1.2, units_y)
    well_right = max(cascodes["nb_drain"][0] + 0.5, cascodes["right"] + 0.31)
    box("NWell", WELL_X[0] - 0.31, units_y - 0.31, well_right, levels[-1]["top"] + 0.31)
    print(f"layout: {sum(UNIT_COUNTS.values())} units in {len(levels)} rows and the cascode row")

    # Collect the unit drains at the right of the rows, ntail on down to the channel
    drops = {net: [] for net in CHANNEL}
    for net in ("ntail", "pb_drain", "nb_drain"):
        x = COLLECTORS[net]
        wire("Metal3", x, levels[-1]["y"] + UNIT_TRACKS[net], x, units_y + UNIT_TRACKS[net], 0.3)
    x = COLLECTORS["ntail"]
    wire("Metal3", x, units_y + UNIT_TRACKS["ntail"], x, tracks["ntail"], 0.3)
    via(3, x, tracks["ntail"])
    drops["ntail"].append(x)

    # nb_drain over to the far end of the cascode row
    nb_drain_y = units_y + ROW_PITCH + 0.9
    x, y = cascodes["nb_drain"]
    wire("Metal3", x, y, x, nb_drain_y, 0.3)
    via(3, x, nb_drain_y)
    via(3, COLLECTORS["nb_drain"], nb_drain_y)
    wire("Metal4", COLLECTORS["nb_drain"], nb_drain_y, x, nb_drain_y, 0.3)

    # Drop the cascode row's nets and the pb spine to the channel
    for net in ("pb", "nb", "pc_source"):
        x, y = cascodes[net]
        wire("Metal3", x, y, x, tracks[net], 0.3)
        via(3, x, tracks[net])
        drops[net].append(x)
    stubs = [("pc", cascodes["pc"]), ("pb", (spine_x, levels[-1]["gate_y"]))]
    stubs += [("vss", point) for point in cascodes["vss"]]
    for net, (x, y) in stubs:
        wire("Metal2", x, y, x, tracks[net], 0.3)
        stack(2, 4, x, tracks[net])
        drops[net].append(x)

    # Raise the NMOS side's nets to the channel
    for net, (x, y) in list(diode_risers.items()) + [("pb", point) for point in mirror["pb"]] + list(ends.items()):
        wire("Metal3", x, y, x, tracks[net], 0.3)
        via(3, x, tracks[net])
        drops[net].append(x)

    # vdda from the well tap column
    well_x = sum(WELL_X) / 2
    box("Metal1", WELL_X[0] + 0.02, tracks["vdda"] - 0.2, WELL_X[1] - 0.02, units_y + 0.2)
    stack(1, 4, well_x, tracks["vdda"])
    drops["vdda"].append(well_x)

    # Filters: pb and pc above the units, nb and ntail below the substrate strip
    upper_y = levels[-1]["y"] + max(UNIT_TRACKS.values()) + 1.4
    island_pb, plate_pb = draw_filter(FILTERS["pb"], WELL_X[0] + 0.5, upper_y, upper_y + 2.0)
    island_pc, plate_pc = draw_filter(FILTERS["pc"], island_pb[0] + 3.0, upper_y, upper_y + 2.0)
    lower_y = strip[1] - 1.2 - max(FILTERS["nb"], FILTERS["ntail"])
    island_nb, plate_nb = draw_filter(FILTERS["nb"], 0, lower_y, lower_y + FILTERS["nb"] - 2.0)
    island_ntail, plate_ntail = draw_filter(FILTERS["ntail"], island_nb[0] + 3.0, lower_y,
                                            lower_y + FILTERS["ntail"] - 2.0)
    for net, (x, y) in (("pb", island_pb), ("pc", island_pc), ("nb", island_nb), ("ntail", island_ntail)):
        wire("Metal5", x, y, x, tracks[net], 0.4)
        via(4, x, tracks[net])
        drops[net].append(x)

    # Tie the upper plates' bottom plates to vdda at the top of the well tap column
    tie_y = plate_pb[1] - 0.5
    box("Metal1", WELL_X[0] + 0.02, levels[-1]["top"] - 0.2, WELL_X[1] - 0.02, tie_y + 0.2)
    stack(1, 5, well_x, tie_y)
    box("Metal5", well_x - 0.3, tie_y - 0.3, well_x + 0.3, plate_pb[1] + 0.1)
    box("Metal5", plate_pb[2] - 1.0, plate_pb[3] - 8.0, plate_pc[0] + 1.0, plate_pb[3] - 0.1)
    print("layout: four gate filters")

    # channel tracks
    for net, xs in drops.items():
        if net != "vss":
            wire("Metal4", min(xs), tracks[net], max(xs), tracks[net], 0.4)

    # tap ring
    outline = top.dbbox()
    ring = (outline.left - 1.2, outline.bottom - 1.2, outline.right + 1.2, outline.top + 1.2)
    draw_ring(*ring)

    # Join the vss rail, the substrate strip, the vss track and the lower bottom plates to the ring
    box("Metal1", ring[0] + 0.3, mirror["vss_y"] - 0.14, mirror["vss_left"] + 0.1, mirror["vss_y"] + 0.14)
    box("Metal1", ring[0] + 0.3, strip[1] + 0.02, strip[0] + 0.3, strip[2] - 0.02)
    wire("Metal4", ring[0] + 0.3, tracks["vss"], ring[2] - 0.3, tracks["vss"], 0.4)
    for x in (ring[0] + 0.3, ring[2] - 0.3):
        stack(1, 4, x, tracks["vss"])
    y_ring = ring[1] + 0.3
    for plate in (plate_nb, plate_ntail):
        box("Metal5", plate[0] + 2.0, y_ring - 0.3, plate[2] - 2.0, plate[1] + 0.1)
        for index in range(int((plate[2] - plate[0] - 6.0) // 5.0) + 1):
            stack(1, 5, plate[0] + 3.0 + index * 5.0, y_ring, 2, 1)
    print("layout: tap ring")

    # port labels
    label("Metal3", "ibias", *mirror["ibias"])
    for net in ("nb", "pb", "pc", "ntail"):
        label("Metal4", net, min(drops[net]) + 0.3, tracks[net])
    label("Metal1", "vdda", well_x, units_y)
    label("Metal1", "vss", ring[0] + 0.3, (ring[1] + ring[3]) / 2)

    layout.write(output)
    print(f"layout: wrote {output}")
