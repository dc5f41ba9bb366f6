"""Write the error counter's test records into tests/cases/.

Each record is a piecewise-linear slicer output in wrdata's format, built from
the transmitted PRBS7 with a known delay, edge time and damage, so that the
tests know the exact answer. Run from the project root: python3 tests/make_cases.py
"""

import os

from photon.error_counter import transmitted

HERE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
BIT = 0.8e-9
START = 20e-9
EDGE = 50e-12
HIGH = 1.2
LEAD = 8
BITS = 127
TAIL_BITS = 6

# Known answers, read by the tests
DELAY_BITS = 1.3
FLIPPED = (3, 17, 18, 64, 100)
NARROW_ONES = 0.4


def levels(bits, delay_bits):
    """Bit levels placed on the time axis, one (start, level) a bit."""
    return [(START + (index + delay_bits) * BIT, level) for index, level in enumerate(bits)]


def points(segments, end):
    """Corner points of a waveform that holds each level until the next one starts."""
    corners = [(0.0, 0.0)]
    for time, level in segments:
        if level != corners[-1][1]:
            corners.append((time, corners[-1][1]))
            corners.append((time + EDGE, level))
    corners.append((end, corners[-1][1]))
    return corners


def write(directory, name, corners, header="time v(dout)", cut=None):
    lines = [header] + [f"{time:.6e} {value:.6e}" for time, value in corners]
    text = "\n".join(lines) + "\n"
    if cut is not None:
        text = text[:cut]
    with open(os.path.join(directory, name), "w", encoding="ascii") as handle:
        handle.write(text)
    print(f"wrote {os.path.join(directory, name)}")


def main(directory=HERE):
    os.makedirs(directory, exist_ok=True)
    sent = transmitted(7, LEAD, BITS) + [0] * TAIL_BITS
    end = START + (len(sent) + DELAY_BITS) * BIT

    # Clean record with a known delay
    clean = points(levels([bit * HIGH for bit in sent], DELAY_BITS), end)
    write(directory, "clean.txt", clean)

    # Flip whole bits inside the compared period
    flipped = list(sent)
    for index in FLIPPED:
        flipped[LEAD + index] ^= 1
    write(directory, "flips.txt", points(levels([bit * HIGH for bit in flipped], DELAY_BITS), end))

    # Ones held for part of the bit only, early or late in the interval
    for name, offset in (("early.txt", 0.0), ("late.txt", 1.0 - NARROW_ONES)):
        segments = []
        for time, bit in levels(sent, DELAY_BITS):
            if bit:
                segments += [(time, 0.0), (time + offset * BIT, HIGH), (time + (offset + NARROW_ONES) * BIT, 0.0)]
            else:
                segments.append((time, 0.0))
        write(directory, name, points(segments, end))

    # Damaged records
    write(directory, "short.txt", [corner for corner in clean if corner[0] < START + 100 * BIT])
    full = "\n".join(["time v(dout)"] + [f"{t:.6e} {v:.6e}" for t, v in clean]) + "\n"
    write(directory, "cut.txt", clean, cut=len(full) - 16)
    garbled = list(clean)
    garbled[len(garbled) // 2] = (garbled[len(garbled) // 2][0], float("nan"))
    write(directory, "garbled.txt", garbled)
    write(directory, "no_header.txt", clean, header="0.0 0.0")


if __name__ == "__main__":
    main()
