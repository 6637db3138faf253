# ----------------------------------------------------------------------------
# table.py  Corner table of a sign-off run for the documents
# ----------------------------------------------------------------------------
"""Write a reStructuredText table of every row at every corner of a run.

    python records/table.py RUN_FOLDER OUTPUT.rst

RUN_FOLDER is a sign-off output folder (build/signoff/NAME) holding
spec/values.csv and report.json. Mismatch samples and their statistics are
left out. A corner that gave a row no value shows "no value", and the last
column repeats the verdict that the run gave the row. A row that prints more
than one value at a corner (start-up, once for each ramp) shows them all. A
dash marks a corner where the row has no value, either because the row is
not run there or because the run gave none; the verdicts that follow the
table say which.
"""

import csv
import json
import sys
from pathlib import Path

CORNER_ORDER = ("tt", "slow", "fast")


class TableError(Exception):
    """A run folder that cannot be tabled."""


def read_run(folder):
    folder = Path(folder)
    try:
        with open(folder / "spec" / "values.csv", newline="") as handle:
            records = list(csv.DictReader(handle))
        report = json.loads((folder / "report.json").read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"{folder}: {error}") from None
    if not records or not items:
        raise TableError(f"{folder}: the run holds no spec values")
    for record in records:
        if not {"row", "where", "value", "unit"} <= record.keys():
            raise TableError(f"{folder}: values.csv lacks a column")
    return report.get("name", folder.name), records, items


def split_where(where):
    """'ff_cold_high vos=0.01' gives ('ff_cold_high', 'vos=0.01')."""
    corner, _, condition = where.partition(" ")
    return corner, condition


def build(records, items):
    corners, lines, units, values = [], [], {}, {}
    for record in records:
        # single samples ("tt sample 3") and statistics over them
        # ("tt, sigma of 20 samples") are mismatch rows
        if "sample" in record["where"]:
            continue
        corner, condition = split_where(record["where"])
        if corner not in corners:
            corners.append(corner)
        line = (record["row"], condition)
        if line not in lines:
            lines.append(line)
        units[record["row"]] = record["unit"]
        values.setdefault((line, corner), []).append(float(record["value"]))

    # rows with no value anywhere still get a line
    for item in items:
        if not any(line[0] == item["name"] for line in lines):
            lines.append((item["name"], ""))

    seen = {name: index for index, name in enumerate(corners)}
    corners.sort(key=lambda name: (CORNER_ORDER.index(name) if name in CORNER_ORDER
                                   else len(CORNER_ORDER), seen[name]))
    verdicts = {item["name"]: (item["status"], item.get("text", "")) for item in items}
    return corners, lines, units, values, verdicts


def render(name, corners, lines, units, values, verdicts):
    out = [f".. Written by records/table.py from the sign-off run of {name}; "
           "remake it with make crossings.", "",
           ".. list-table::", "   :header-rows: 1", "",
           "   * - Row", "     - Unit"]
    out += [f"     - {corner}" for corner in corners]
    out.append("     - Verdict")
    for row, condition in lines:
        label = f"{row} ({condition})" if condition else row
        out.append(f"   * - {label}")
        out.append(f"     - {units.get(row, '')}")
        for corner in corners:
            printed = values.get(((row, condition), corner))
            text = " / ".join(f"{value:.4g}" for value in printed) if printed else "-"
            out.append(f"     - {text}")
        out.append(f"     - {verdicts.get(row, ('not judged', ''))[0]}")

    # what the run said of every row it did not pass
    notes = [(row, status, text) for row, (status, text) in verdicts.items() if status != "pass"]
    if notes:
        out += ["", "The run gave these rows no pass:", ""]
        out += [f"* {row} ({status}): {' '.join(text.split())}" for row, status, text in notes]
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python records/table.py RUN_FOLDER OUTPUT.rst", file=sys.stderr)
        return 2
    try:
        name, records, items = read_run(argv[0])
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(render(name, *build(records, items)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
