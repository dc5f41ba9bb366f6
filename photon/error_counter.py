"""Error counter for the receiver's link benches.

The record is the slicer's buffered output as ngspice's wrdata writes it: a
header line naming the vectors, then one "time value" pair a line. The counter
regenerates the transmitted PRBS, sweeps the delay between the light and the
sampling instant across whole bits and fractions of a bit, and reports the
errors at the centre of the widest error-free window (or the fewest errors
where none is free).
"""

import argparse
import math
import os
import sys
from bisect import bisect_left
from dataclasses import dataclass

from photon.prbs import prbs

PHASES_PER_BIT = 64


class RecordError(Exception):
    """The record is missing, truncated or garbled."""


@dataclass
class Result:
    errors: int
    bits: int
    eye_ui: float
    delay_ns: float


def read_record(path):
    """Read a two-column wrdata record and return times and values."""
    if not os.path.isfile(path):
        raise RecordError(f"no record at {path}")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            lines = handle.read().splitlines()
        except UnicodeDecodeError as error:
            raise RecordError(f"{path}: not text ({error})") from error
    if not lines:
        raise RecordError(f"{path}: empty record")

    header = lines[0].split()
    if len(header) != 2 or not header[0].startswith("time"):
        raise RecordError(f"{path}: first line is not a 'time value' header")

    times, values = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{path}:{number}: expected 2 fields, found {len(fields)}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from error
        if not (math.isfinite(time) and math.isfinite(value)):
            raise RecordError(f"{path}:{number}: value is not finite")
        if times and time <= times[-1]:
            raise RecordError(f"{path}:{number}: time does not increase")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise RecordError(f"{path}: fewer than two samples")
    return times, values


def level_at(times, values, time):
    """Linear interpolation of the record at one instant."""
    index = bisect_left(times, time)
    if index == 0:
        return values[0]
    if index >= len(times):
        return values[-1]
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def transmitted(order, lead, bits):
    """Bits sent: the last `lead` bits of the period, then `bits` bits of the repeated period."""
    period = prbs(order)
    if lead > len(period):
        raise ValueError("lead exceeds one PRBS period")
    repeats = -(-bits // len(period))
    return period[len(period) - lead:] + (period * repeats)[:bits]


def first_fall(times, values, threshold, after_s):
    """Instant at which the record first falls through the threshold after a given time.

    The record must be above the threshold at that time, since a fall is only
    meaningful from the high level.
    """
    if level_at(times, values, after_s) <= threshold:
        raise RecordError(f"record is not above {threshold:.4g} at {after_s:.4g} s")
    index = bisect_left(times, after_s)
    for number in range(max(index, 1), len(times)):
        v0, v1 = values[number - 1], values[number]
        if v0 > threshold >= v1:
            t0, t1 = times[number - 1], times[number]
            return t0 + (t1 - t0) * (v0 - threshold) / (v0 - v1)
    raise RecordError(f"record never falls through {threshold:.4g} after {after_s:.4g} s")


def record_start_after(instant_s, *, start_s, bit_s, order=7, lead=8):
    """Start of the first lead-in and period of a repeated PRBS that begins at or after an instant."""
    period_s = ((1 << order) - 1) * bit_s
    periods = math.ceil((instant_s - start_s + lead * bit_s) / period_s - 1e-9)
    periods = max(periods, 1 if lead > 0 else 0)
    return start_s + periods * period_s - lead * bit_s


def widest_free_run(counts):
    """First index and length of the widest run of zero counts, or (None, 0) where none is zero."""
    best_start, best_length, run_start = None, 0, None
    for index, count in enumerate(list(counts) + [1]):
        if count == 0 and run_start is None:
            run_start = index
        elif count != 0 and run_start is not None:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = None
    return best_start, best_length


def count_errors(times, values, *, bit_s, start_s, threshold, order=7, lead=8, bits=127,
                 max_delay_bits=4):
    """Sweep the sampling delay and return the result at the best delay."""
    sent = transmitted(order, lead, bits)
    last_needed = start_s + (lead + bits + max_delay_bits) * bit_s
    if times[0] > start_s or times[-1] < last_needed:
        raise RecordError(
            f"record spans {times[0]:.4g} to {times[-1]:.4g} s, needs {start_s:.4g} to {last_needed:.4g} s")

    steps = max_delay_bits * PHASES_PER_BIT
    errors = []
    for step in range(steps + 1):
        delay = step * bit_s / PHASES_PER_BIT
        received = [
            level_at(times, values, start_s + delay + (index + 0.5) * bit_s) > threshold
            for index in range(lead, lead + bits)
        ]
        errors.append(sum(int(got) != want for got, want in zip(received, sent[lead:])))

    best_start, best_length = widest_free_run(errors)
    if best_start is not None:
        centre = best_start + (best_length - 1) / 2
        delay = centre * bit_s / PHASES_PER_BIT
        eye_ui = best_length / PHASES_PER_BIT
        return Result(errors=0, bits=bits, eye_ui=eye_ui, delay_ns=delay * 1e9)

    fewest = min(errors)
    step = errors.index(fewest)
    return Result(errors=fewest, bits=bits, eye_ui=0.0, delay_ns=step * bit_s / PHASES_PER_BIT * 1e9)


def start_after_fall(args, bit_s, start_s, threshold):
    """Start of the first lead-in and period after the --after record falls, and the bits from there to the light's end."""
    after = args.after
    if not os.path.isabs(after) and "SIGNOFF_DIR" in os.environ:
        after = os.path.join(os.environ["SIGNOFF_DIR"], after)
    if args.end_ns is None:
        raise RecordError("--after needs --end-ns, the time at which the light ends")
    print(f"error counter: reading {after}", file=sys.stderr)
    fall_times, fall_values = read_record(after)
    fall_s = first_fall(fall_times, fall_values, threshold, start_s)
    begin_s = record_start_after(fall_s, start_s=start_s, bit_s=bit_s, order=args.order, lead=args.lead)
    bits = math.floor((args.end_ns * 1e-9 - begin_s) / bit_s + 1e-6) - args.lead
    if bits < (1 << args.order) - 1:
        raise RecordError(f"the light ends at {args.end_ns:.4g} ns, before a whole period after the fall "
                          f"at {fall_s * 1e9:.4g} ns")
    return begin_s, bits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/dout.txt)")
    parser.add_argument("--rate-gbps", type=float, required=True)
    parser.add_argument("--start-ns", type=float, required=True, help="time of the first lead-in bit")
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--lead", type=int, default=8)
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--threshold", type=float, help="logic threshold in volts (default: half of vddd)")
    parser.add_argument("--prefix", default="", help="prefix for the printed figure names")
    parser.add_argument("--after", help="count every bit from the first period boundary after this record (a "
                        "second wrdata file, relative to $SIGNOFF_DIR) falls to --end-ns; the light repeats its "
                        "period from --start-ns")
    parser.add_argument("--end-ns", type=float, help="time at which the light ends (with --after)")
    args = parser.parse_args(argv)

    record = args.record
    if record is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no record given and SIGNOFF_DIR is not set")
        record = os.path.join(os.environ["SIGNOFF_DIR"], "dout.txt")
    threshold = args.threshold
    if threshold is None:
        threshold = float(os.environ.get("SIGNOFF_VDDD", os.environ.get("SIGNOFF_VDD", "1.2"))) / 2

    bit_s = 1e-9 / args.rate_gbps
    start_s = args.start_ns * 1e-9
    print(f"error counter: reading {record}", file=sys.stderr)
    try:
        times, values = read_record(record)
        bits = args.bits
        if args.after is not None:
            start_s, bits = start_after_fall(args, bit_s, start_s, threshold)
        result = count_errors(times, values, bit_s=bit_s, start_s=start_s,
                              threshold=threshold, order=args.order, lead=args.lead, bits=bits)
    except RecordError as error:
        print(f"error counter: {error}", file=sys.stderr)
        return 1

    prefix = args.prefix
    if args.after is not None:
        print(f"{prefix}check_start_ns = {start_s * 1e9:.2f}")
    print(f"{prefix}errors = {result.errors}")
    print(f"{prefix}bits = {result.bits}")
    print(f"{prefix}eye_ui = {result.eye_ui:.4f}")
    print(f"{prefix}delay_ns = {result.delay_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
