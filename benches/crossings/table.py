# Crossing corner table

import argparse
import csv
import math
import os
import sys
import textwrap
import tomllib


def fail(message):
    print(f"table: {message}", file=sys.stderr)
    sys.exit(2)


def read_config(path):
    """The configuration's own corners, bench names and cells, the included corners, and every row."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    rows, included_corners = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        with open(name, "rb") as handle:
            limits = tomllib.load(handle)
        rows += limits.get("spec", [])
        included_corners += [corner["name"] for corner in limits.get("corner", [])]
    rows += config.get("spec", [])
    benches = [bench["name"] for bench in config.get("bench", [])]
    return config.get("corner", []), included_corners, benches, rows, config.get("cell", [])


def read_corner(folder, corner):
    """Values by row name and signoff's status by row description, from one corner's runs.

    The benches on the extracted core write to CORNER and the schematic-only benches
    to CORNER-schematic; a row found in neither reads as no figure."""
    values, netlists, statuses = {}, set(), {}
    for run in (corner, f"{corner}-schematic"):
        values_path = os.path.join(folder, run, "spec", "values.csv")
        table_path = os.path.join(folder, run, "spec", "table.md")
        if not os.path.exists(values_path) or not os.path.exists(table_path):
            print(f"table: {run} has no results")
            continue

        with open(values_path, newline="", encoding="utf-8") as handle:
            for record in csv.DictReader(handle):
                if record["where"] != corner:
                    fail(f"{values_path} holds a value at {record['where']}")
                values[record["row"]] = float(record["value"])
                netlists.add(record["netlist"])

        # Take the status column of the row table, whose first column is the row's description
        with open(table_path, encoding="utf-8") as handle:
            lines = [line.strip() for line in handle if line.startswith("|")]
        header = [cell.strip() for cell in lines[0].strip("|").split("|")]
        for line in lines[2:]:
            cells = dict(zip(header, (cell.strip() for cell in line.strip("|").split("|"))))
            earlier = statuses.get(cells["Row"], "not measured")
            if cells["Status"].startswith("not measured"):
                statuses.setdefault(cells["Row"], cells["Status"])
            elif earlier.startswith("not measured"):
                statuses[cells["Row"]] = cells["Status"]
            else:
                fail(f"{cells['Row']} is measured in both runs of {corner}")
    print(f"table: {corner} has {len(values)} figures")
    return values, netlists, statuses


def number(value):
    """A value to three significant digits, with at most three decimals."""
    if value == 0 or not math.isfinite(value):
        return str(value)
    decimals = min(3, max(0, 2 - math.floor(math.log10(abs(value)))))
    return f"{value:.{decimals}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return f"none ({row['unit']})" if row.get("unit") else "none"


def cell_text(row, values, statuses):
    """The figure as the table shows it, and whether it counts as a failure."""
    value = values.get(row["name"])
    status = statuses.get(row["about"], "")
    if value is None:
        return "**FAIL** no figure", True
    if status.startswith("met") or status.startswith("measured"):
        return number(value), False
    return f"**FAIL** {number(value)}", True


def corner_table(corners):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Process", "     - vdda and vddd (V)", "     - Temperature (C)",
             "     - Resistors", "     - Capacitors"]
    for corner in corners:
        supply = corner.get("params", {}).get("vddd", corner["vdd"])
        if supply != corner["vdd"]:
            fail(f"vddd does not follow vdd at {corner['name']}")
        lines += [f"   * - {corner['name']}", f"     - {corner['process']}", f"     - {corner['vdd']:.2f}",
                  f"     - {corner['temp']}", f"     - {corner.get('res', 'typical')}",
                  f"     - {corner.get('cap', 'typical')}"]
    return lines


def result_table(corners, rows, results):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Printed as", "     - Limit"]
    lines += [f"     - {corner['name']}" for corner in corners]
    failures = []
    for row in rows:
        lines += [f"   * - {row['about']}", f"     - ``{row['figure']}``", f"     - {limit_text(row)}"]
        for corner in corners:
            values, _, statuses = results[corner["name"]]
            text, failed = cell_text(row, values, statuses)
            lines.append(f"     - {text}")
            if failed:
                failures.append((row, corner["name"], text))
    return lines, failures


def failure_list(failures, row_count):
    if not failures:
        return ["Every figure meets its limit at every crossing."]

    # Name a corner that gave no figure at all once, not row by row
    empty = [corner for corner in dict.fromkeys(corner for _, corner, _ in failures)
             if sum(1 for _, where, text in failures if where == corner and "no figure" in text) == row_count]
    lines = ["These figures fail:", ""]
    lines += [f"- Every figure at {corner}: no run printed one." for corner in empty]
    for row, corner, text in failures:
        if corner in empty:
            continue
        reading = "no figure was printed" if "no figure" in text else text.replace("**FAIL** ", "the figure is ")
        limit = f"limit {limit_text(row)}" if "min" in row or "max" in row else "reported with no limit"
        lines.append(f"- {row['about']} at {corner}: {reading} ({limit}).")
    return lines


def series(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=79)


def document(config_path, corners, included_corners, extracted, schematic, cells, failures_lines, table_lines):
    extracted_cells = [cell["name"] for cell in cells if "extracted" in cell] or ["no block"]
    extracted_files = [f"``{cell['extracted']}``" for cell in cells if "extracted" in cell] or ["netlist"]
    example = corners[0]["name"]
    blocks = [
        ".. Generated by make crossings with benches/crossings/table.py. Edit the\n"
        "   configuration or the script and run make crossings again, not this file.",
        "Crossing corners\n================",
        paragraph(f"""The sign-off in CI runs the receiver at the specification's corners
            {series(included_corners)}. The specification's supply and temperature ranges, with every
            process corner, also allow the crossings below, where the process of one corner meets
            the supply or temperature of another and the passives go against the transistors. Each
            block's shortest testbench and the short receiver benches are run once at every
            crossing before the corners count as closed. vddd follows vdda at every crossing. This
            page is generated by ``make crossings``. The receiver benches simulate
            {series(extracted_cells)} from the extracted {series(extracted_files)} and the other
            blocks from their schematics; the block benches simulate schematics. The slicer's
            level bench probes the slicer's inner nodes and devices by name, which the flat
            extracted netlist does not keep, so it runs on the whole schematic."""),
        "\n".join(corner_table(corners)),
        paragraph("""At ss and ff the resistors and capacitors follow the transistors as in the CI
            corners, and at sf and fs they are typical. The last two crossings turn the passives
            against the transistors."""),
        "Running the crossings\n---------------------",
        "You run every crossing with::\n\n    make crossings",
        paragraph(f"""The target runs ``signoff sim`` on ``{config_path}`` twice for each corner,
            once with the benches {series(extracted)} and once with {series(schematic)} on the
            schematic, for example::"""),
        f"    signoff sim {config_path} {' '.join(extracted)} --corner {example} --out build/crossings/{example}\n"
        f"    signoff sim {config_path} {' '.join(schematic)} --corner {example} --schematic"
        f" --out build/crossings/{example}-schematic",
        paragraph("""Each corner gets runs of its own because signoff gives one status a row and
            run. The logs and decks are kept in ``build/crossings/CORNER/spec`` and
            ``build/crossings/CORNER-schematic/spec``.
            ``CROSSINGS_JOBS`` sets the number of cores. The target then writes this page with
            ``benches/crossings/table.py``."""),
        "Results\n-------",
        paragraph(f"""The rows are those of ``{config_path}``. They hold the specification's rows
            for the receiver benches, the project's own rows on the blocks, and figures that are
            reported with no limit. A figure that misses its limit reads FAIL with its value. A
            figure that no run printed, because the run crashed or was not made, reads FAIL with no
            figure."""),
        "\n".join(table_lines),
        "\n".join(failures_lines),
    ]
    return "\n\n".join(blocks) + "\n"


def main():
    # make crossings passes the two bench lists that it runs, so that they have one home
    parser = argparse.ArgumentParser(prog="table.py")
    parser.add_argument("config")
    parser.add_argument("folder", help="results folder of make crossings")
    parser.add_argument("output")
    parser.add_argument("--extracted", nargs="+", required=True, help="benches run on the extracted core")
    parser.add_argument("--schematic", nargs="+", required=True,
                        help="benches that probe a block's inner nodes by name and so run on the schematic")
    args = parser.parse_args()
    config_path, folder, output = args.config, args.folder, args.output
    corners, included_corners, config_benches, rows, cells = read_config(config_path)
    if not corners:
        fail(f"{config_path} defines no corners of its own")
    benches = args.extracted + args.schematic
    unknown = [bench for bench in benches if bench not in config_benches]
    if unknown:
        fail(f"{series(unknown)} not a bench of {config_path}")

    # Keep the rows whose bench this configuration runs
    rows = [row for row in rows if row["figure"].split(".")[0] in benches]
    descriptions = [row["about"] for row in rows]
    if len(set(descriptions)) != len(descriptions):
        fail("two rows share a description, so their status cannot be told apart")

    # Read each corner and build the tables
    results = {corner["name"]: read_corner(folder, corner["name"]) for corner in corners}
    table_lines, failures = result_table(corners, rows, results)
    text = document(config_path, corners, included_corners, args.extracted, args.schematic, cells,
                    failure_list(failures, len(rows)), table_lines)

    with open(output, "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"table: wrote {output}, {len(rows)} rows at {len(corners)} corners, {len(failures)} failures")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
