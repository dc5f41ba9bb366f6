#!/usr/bin/env python3
# Calibration DAC layout

import os
import sys

from draw import box, draw_ring, label, Mos, stack, start, substrate_tap, via, well_tap, wire

layout, top = start("cal_dac")

# Device sizes as w, l, ng in um
UNIT = (1.4, 1.75, 2)
SWITCHES = {"h": (0.15, 0.13, 1), "0": (0.2, 0.13, 1), "1": (0.4, 0.13, 1), "2": (0.75, 0.13, 1),
            "3": (1.5, 0.13, 1), "4": (3, 0.13, 2), "5": (6, 0.13, 2)}
CASCODES = {"h": (0.15, 0.52, 1), "0": (0.15, 0.26, 1), "1": (0.16, 0.13, 1), "2": (0.32, 0.13, 1),
            "3": (0.64, 0.13, 2), "4": (1.3, 0.13, 2), "5": (2.6, 0.13, 2)}
SINK = (4, 3, 2)
BUFFER_N = (0.3, 0.13, 1)
BUFFER_P = (0.6, 0.13, 1)

# Bits in slice order, and their unit counts
BITS = ["h", "0", "1", "2", "3", "4", "5"]
COUNTS = {"1": 1, "2": 2, "3": 4, "4": 8, "5": 16}
PORTS = {"h": "half", **{str(bit): f"code{bit}" for bit in range(6)}}

# Interleave the long tracks and buses of bits 3 to 5 with the short ones, to keep the
# coupling between source nodes down. halfmid lands in the last slot.
SLOTS = ["5", "0", "4", "1", "3", "h", "2", "halfmid"]
BUSES = ["5", "0", "4", "1", "3", "h", "2"]

# Unit array: 13 rows of 5 inside a ring of dummies
COLUMNS, ROWS = 5, 13
PITCH_X, PITCH_Y = 5.4, 2.6
SLOT_X, SLOT_PITCH = 0.3, 0.58
ROW_Y = 1.2
PB_GAP = 2  # column whose right-hand gap carries pb

# Bit buses below the array, switch rows beside it, buffers under the switches
BUS_PITCH = 1.0
SLICE_GAP = 1.0
JOG_PITCH = 0.6
CASCODE_ROW = 15.0
BUFFER_P_Y = ROW_Y - 1.2 - BUS_PITCH * (len(BUSES) - 1) - 2.6
BUFFER_N_Y = BUFFER_P_Y - 2.9
BUFFER_STEP = 1.7


def bus_y(bit):
    return ROW_Y - 1.2 - BUS_PITCH * BUSES.index(bit)


def transistor(kind, size, x, y, dummy=False):
    """A kit transistor as drawn by Mos, with its gates joined to the strap below.

    The PCell starts a finger under 0.3 um wide short of the strap, so the poly is
    carried down to it.
    """
    device = Mos(kind, *size, x, y, dummy=dummy)
    for gate in device.gates:
        if gate[1] > y - 0.18:
            box("GatPoly", gate[0], y - 0.2, gate[2], gate[1] + 0.01)
    return device


def rail_stack(low, high, x, y):
    """Via stack on a source rail, with the rail grown round it against notches."""
    box("Metal1", x - 0.3, y - 0.16, x + 0.3, y + 0.16)
    stack(low, high, x, y)


def unit_map():
    """Bit of every unit, row by row from the bottom: bit 0 in the centre, the half unit's
    devices beside it, and every other bit in pairs mirrored through the centre, so that a
    linear gradient in x or y cancels in each bit. Pairs are dealt from the centre out to
    the bit with the largest share still to place, which spreads every bit over the array."""
    centre_row, centre_column = ROWS // 2, COLUMNS // 2
    grid = {(centre_row, centre_column): "0", (centre_row, centre_column - 1): "ha",
            (centre_row, centre_column + 1): "hb"}
    pairs = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            mirror = (ROWS - 1 - row, COLUMNS - 1 - column)
            if (row, column) in grid or (row, column) > mirror:
                continue
            distance = ((column - centre_column) * PITCH_X) ** 2 + ((row - centre_row) * PITCH_Y) ** 2
            pairs.append((distance, (row, column), mirror))
    pairs.sort()
    left = dict(COUNTS)
    for _, place, mirror in pairs:
        bit = max(left, key=lambda name: (left[name] / COUNTS[name], -int(name)))
        left[bit] -= 1
        grid[place] = grid[mirror] = bit
    return grid


def draw_array(grid):
    """Unit array with its dummy ring, drains out on Metal3 tracks to the bit buses."""
    devices = {}
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 2):
            inner = 1 <= row <= ROWS and 1 <= column <= COLUMNS
            devices[row, column] = transistor("pmos", UNIT, PITCH_X * column, ROW_Y + PITCH_Y * row, dummy=not inner)
    half_source = (ROWS // 2 + 1, COLUMNS // 2 + 2)

    # vdda rails along the rows, open round the half unit's upper device
    left_tap = devices[0, 0].x - 1.3
    right_tap = devices[0, COLUMNS + 1].right + 0.88
    for row in range(ROWS + 2):
        for column in range(COLUMNS + 1):
            if half_source in ((row, column), (row, column + 1)):
                continue
            first, second = devices[row, column], devices[row, column + 1]
            box("Metal1", first.source_x[1] - 0.1, first.source_y - 0.14, second.source_x[0] + 0.1, first.source_y + 0.14)
        first, last = devices[row, 0], devices[row, COLUMNS + 1]
        box("Metal1", left_tap + 0.2, first.source_y - 0.14, first.source_x[0] + 0.1, first.source_y + 0.14)
        box("Metal1", last.source_x[1] - 0.1, last.source_y - 0.14, right_tap + 0.3, last.source_y + 0.14)

    # pb along each row and down one gap between columns
    pb_x = devices[1, PB_GAP].x + (PITCH_X + devices[1, PB_GAP].right - devices[1, PB_GAP].x + 0.07) / 2
    for row in range(1, ROWS + 1):
        first, last = devices[row, 1], devices[row, COLUMNS]
        box("Metal1", first.gate_x[0], first.gate_y - 0.13, last.gate_x[1], first.gate_y + 0.13)
        via(1, pb_x, first.gate_y)
    pb_top = devices[ROWS + 1, 0].top + 0.6
    wire("Metal2", pb_x, devices[1, 1].gate_y, pb_x, pb_top, 0.3)

    # Take each drain along its Metal2 bus to the slot of its bit
    tops = {}
    for (row, column), bit in grid.items():
        device = devices[row + 1, column + 1]
        slot = {"ha": "halfmid", "hb": "h"}.get(bit, bit)
        x = device.x + SLOT_X + SLOT_PITCH * SLOTS.index(slot)
        box("Metal2", min(device.drain_x[0], x - 0.2), device.drain_y - 0.2, max(device.drain_x[1], x + 0.2), device.drain_y + 0.2)
        if bit == "ha":
            stack(2, 4, x, device.drain_y)
            halfmid = (x, device.drain_y)
            continue
        via(2, x, device.drain_y)
        tops[x, slot] = max(tops.get((x, slot), device.drain_y), device.drain_y)

    # Join the half unit's devices through halfmid on Metal4
    upper = devices[half_source]
    x = upper.x + SLOT_X + SLOT_PITCH * SLOTS.index("halfmid")
    rail_stack(1, 4, x, upper.source_y)
    wire("Metal4", halfmid[0], halfmid[1], x, halfmid[1], 0.4)
    wire("Metal4", x, halfmid[1], x, upper.source_y, 0.4)

    # Drop the tracks to their buses
    landings = {}
    for (x, slot), top_y in tops.items():
        wire("Metal3", x, bus_y(slot), x, top_y, 0.3)
        via(3, x, bus_y(slot))
        landings.setdefault(slot, []).append(x)

    # well taps at both sides
    bottom, top_y = devices[0, 0].bottom, devices[ROWS + 1, 0].top
    well_tap(left_tap, bottom, left_tap + 0.5, top_y)
    return {"landings": landings, "right_tap": right_tap, "top": top_y, "pb": (pb_x, pb_top - 0.2),
            "vdda": (left_tap + 0.25, (bottom + top_y) / 2), "left": left_tap}


def draw_buffer(x, inb_target, ind_target):
    """Two inverters, gates contacted to the left of each pair. Returns the code input's x and the right edge."""
    first_n = transistor("nmos", BUFFER_N, x, BUFFER_N_Y)
    first_p = transistor("pmos", BUFFER_P, x, BUFFER_P_Y)
    second_n = transistor("nmos", BUFFER_N, x + BUFFER_STEP, BUFFER_N_Y)
    second_p = transistor("pmos", BUFFER_P, x + BUFFER_STEP, BUFFER_P_Y)

    # Join each pair's gates on Metal3 and its drains on Metal2
    for n_device, p_device in ((first_n, first_p), (second_n, second_p)):
        gate_x = n_device.x - 0.35
        for device in (n_device, p_device):
            box("Metal1", gate_x - 0.155, device.gate_y - 0.13, device.gate_x[0] + 0.05, device.gate_y + 0.13)
            stack(1, 3, gate_x, device.gate_y)
        drain_x = sum(n_device.drain_x) / 2
        wire("Metal2", drain_x, n_device.drain_y, drain_x, p_device.drain_y, 0.3)

    # code in from below
    code_x = x - 0.35
    wire("Metal3", code_x, BUFFER_N_Y - 1.4, code_x, first_p.gate_y, 0.3)

    # inb to the second inverter and up to the out switch
    inb_x = second_n.x - 0.35
    jog_y = BUFFER_N_Y + 1.5
    wire("Metal2", sum(first_n.drain_x) / 2, jog_y, inb_x, jog_y, 0.3)
    via(2, inb_x, jog_y)
    wire("Metal3", inb_x, second_n.gate_y, inb_x, inb_target[1], 0.3)

    # ind over to the dump switch
    drain_x = sum(second_p.drain_x) / 2
    ind_x, ind_y = ind_target
    via(2, drain_x, second_p.drain_y)
    wire("Metal3", drain_x, second_p.drain_y, ind_x, second_p.drain_y, 0.3)
    wire("Metal3", ind_x, second_p.drain_y, ind_x, ind_y, 0.3)
    return code_x, second_p.right


def draw_switches(x_start):
    """One slice a bit: out and dump switches sharing their source, with the buffer below."""
    slices = []
    x = x_start
    tallest = max(size[0] / size[2] for size in SWITCHES.values())
    vss_y = ROW_Y + tallest + 0.345
    switch_top = ROW_Y + tallest + 1.0
    for index, bit in enumerate(BITS):
        out_switch = transistor("pmos", SWITCHES[bit], x, ROW_Y)
        dump = transistor("pmos", SWITCHES[bit], out_switch.right + 1.07, ROW_Y)

        # source node between the switches, up from its bus
        box("Metal1", out_switch.source_x[1] - 0.1, out_switch.source_y - 0.16, dump.source_x[0] + 0.1, out_switch.source_y + 0.16)
        source_x = (out_switch.drain_x[1] + dump.drain_x[0]) / 2
        stack(1, 3, source_x, out_switch.source_y)
        landing_y = bus_y(bit)
        wire("Metal3", source_x, landing_y, source_x, out_switch.source_y, 0.3)
        via(3, source_x, landing_y)

        # gate contacts for the buffer lines
        gates = []
        for device in (out_switch, dump):
            gate_x = sum(device.gate_x) / 2
            stack(1, 3, gate_x, device.gate_y)
            gates.append((gate_x, device.gate_y))

        # dump drain up to the vss line
        drain_x = sum(dump.drain_x) / 2
        stack(2, 4, drain_x, dump.drain_y)
        wire("Metal4", drain_x, dump.drain_y, drain_x, vss_y, 0.4)

        # Raise the out switch drain to its jog above the row, the lowest bit highest
        casc_x = sum(out_switch.drain_x) / 2
        jog_y = switch_top + 0.6 + JOG_PITCH * (len(BITS) - 1 - index)
        via(2, casc_x, out_switch.drain_y)
        wire("Metal3", casc_x, out_switch.drain_y, casc_x, jog_y, 0.3)
        via(2, casc_x, jog_y)

        # buffer under the slice
        code_x, buffer_right = draw_buffer(gates[0][0] + 0.35 - BUFFER_STEP, gates[0], gates[1])
        slices.append({"bit": bit, "code_x": code_x, "dump_x": drain_x, "source_x": source_x,
                       "casc": (casc_x, jog_y), "right": max(dump.right, buffer_right)})
        x = dump.right + 0.07 + SLICE_GAP
    return slices, vss_y, switch_top + 0.6 + JOG_PITCH * len(BITS) + 0.5


def draw_cascodes(slices, y):
    """Output cascodes side by side at the right end of the slices, to keep out short.

    Each cascode's source is reached on its jog from the out switch's drain, so the
    long wires fall on the cascode sources and not on out.
    """
    cascodes = []
    x = max(entry["right"] for entry in slices) - CASCODE_ROW
    for entry in slices:
        cascode = transistor("pmos", CASCODES[entry["bit"]], x, y)
        land_x = cascode.drain_x[1] + 0.5
        box("Metal1", cascode.source_x[1] - 0.1, cascode.source_y - 0.16, land_x + 0.2, cascode.source_y + 0.16)
        stack(1, 3, land_x, cascode.source_y)
        casc_x, jog_y = entry["casc"]
        wire("Metal2", casc_x, jog_y, land_x, jog_y, 0.3)
        via(2, land_x, jog_y)
        wire("Metal3", land_x, jog_y, land_x, cascode.source_y, 0.3)
        cascodes.append(cascode)
        x = land_x + 0.7
    return cascodes, x - 0.5


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cal_dac.gds"
    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)

    # unit array
    grid = unit_map()
    print("layout: unit array by bit, top row first (h: the half unit's two devices)")
    for row in reversed(range(ROWS)):
        print("layout:   " + " ".join(grid[row, column][0] for column in range(COLUMNS)))
    array = draw_array(grid)
    print(f"layout: {COLUMNS * ROWS} units and {2 * (COLUMNS + ROWS) + 4} dummies")

    # switches, cascodes and buffers
    slices, vss_y, cascode_y = draw_switches(array["right_tap"] + 2.5)
    cascodes, cascodes_right = draw_cascodes(slices, cascode_y)
    print(f"layout: {len(slices)} switch slices with their buffers, cascodes above")

    # Run each bit bus from its array tracks to its slice
    for entry in slices:
        y = bus_y(entry["bit"])
        wire("Metal4", min(array["landings"][entry["bit"]]), y, entry["source_x"], y, 0.3)

    # pc along the cascode gates
    pc_y = cascodes[0].gate_y
    box("Metal1", cascodes[0].gate_x[0], pc_y - 0.13, cascodes[-1].gate_x[1], pc_y + 0.13)

    # well over the PMOS, sink outside it
    well_right = max([entry["right"] for entry in slices] + [cascodes_right]) + 0.7
    box("NWell", array["left"] - 0.6, BUFFER_P_Y - 0.55, well_right, array["top"] + 0.6)
    sink = transistor("nmos", SINK, well_right + 1.5, cascode_y)

    # out on Metal4 over the cascodes to the sink
    tallest = max(size[0] / size[2] for size in CASCODES.values())
    out_y = cascode_y + max(tallest + 1.5, SINK[0] / SINK[2] + 1.0)
    for device in cascodes + [sink]:
        x = sum(device.drain_x) / 2
        stack(2, 4, x, device.drain_y)
        wire("Metal4", x, device.drain_y, x, out_y, 0.4)
    out_left = sum(cascodes[0].drain_x) / 2
    wire("Metal4", out_left, out_y, sum(sink.drain_x) / 2, out_y, 0.4)
    print("layout: cascodes, sink and out")

    # sink tap on its source rail
    sink_tap = (sink.left - 0.07, sink.source_y + 0.09, sink.right + 0.07, sink.source_y + 0.59)
    substrate_tap(*sink_tap)

    # Carry the array's right well tap down to the buffers' n-tap, joined in Metal1 only
    right_tap = array["right_tap"]
    well_tap(right_tap, BUFFER_P_Y + 1.55, right_tap + 0.5, array["top"])
    well_tap(right_tap + 0.8, BUFFER_P_Y + 1.55, max(entry["right"] for entry in slices) + 0.07, BUFFER_P_Y + 2.05)
    box("Metal1", right_tap + 0.2, BUFFER_P_Y + 1.57, right_tap + 1.0, BUFFER_P_Y + 2.03)

    # tap ring
    outline = top.dbbox()
    ring = (outline.left - 1.2, outline.bottom - 1.2, outline.right + 1.2, outline.top + 1.2)
    draw_ring(*ring)

    # Join the buffer and sink taps to the ring in Metal1 only, clear of the ring's contacts
    substrate_tap(ring[0] + 1.2, BUFFER_N_Y + 1.25, ring[2] - 1.2, BUFFER_N_Y + 1.75)
    box("Metal1", ring[0] + 0.3, BUFFER_N_Y + 1.27, ring[2] - 0.3, BUFFER_N_Y + 1.73)
    box("Metal1", sink_tap[2] - 0.3, sink_tap[1] + 0.02, ring[2] - 0.3, sink_tap[3] - 0.02)

    # vss line from the dump drains to the ring
    vss_right = ring[2] - 0.3
    wire("Metal4", slices[0]["dump_x"], vss_y, vss_right, vss_y, 0.4)
    stack(1, 4, vss_right, vss_y)
    print("layout: taps and tap ring")

    # port labels
    label("Metal4", "out", sum(sink.drain_x) / 2, out_y)
    for entry in slices[1:] + slices[:1]:
        label("Metal3", PORTS[entry["bit"]], entry["code_x"], BUFFER_N_Y - 1.2)
    label("Metal2", "pb", *array["pb"])
    label("Metal1", "pc", sum(cascodes[0].gate_x) / 2, pc_y, 0.2)
    label("Metal1", "nb", sum(sink.gate_x) / 2, sink.gate_y, 0.2)
    label("Metal1", "vdda", *array["vdda"])
    label("Metal1", "vss", ring[0] + 0.3, (ring[1] + ring[3]) / 2)

    layout.write(output)
    print(f"layout: wrote {output}")
