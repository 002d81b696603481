"""Print each row's figures at each corner from two signoff runs, side by side.

Generator of the before-and-after table in the design note "CI time". It reads the
values.csv that a spec check leaves in its spec folder, and gives for every row that
both runs hold the least and greatest value at each corner, nominal and mismatch
samples together.

    python3 doc/compare_runs.py BEFORE/values.csv AFTER/values.csv [ROW ...]
"""

import csv
import sys
from collections import defaultdict


def ranges(path):
    """{(row, corner): (least, greatest, count)} from one values.csv."""
    found = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: not a values.csv of a spec check")
        for line in reader:
            corner = line["where"].split()[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"{path}: row {line['row']} has no number: {line['value']!r}")
            found[(line["row"], corner)].append(value)
    if not found:
        raise SystemExit(f"{path}: no values")
    return {key: (min(values), max(values), len(values)) for key, values in found.items()}


def span(entry):
    least, greatest, count = entry
    text = f"{least:.5g}" if least == greatest else f"{least:.5g} to {greatest:.5g}"
    return f"{text} ({count})"


def main(before_path, after_path, rows):
    before, after = ranges(before_path), ranges(after_path)
    keys = sorted(set(before) & set(after), key=lambda key: (key[0], key[1]))
    if rows:
        unknown = [row for row in rows if row not in {key[0] for key in keys}]
        if unknown:
            raise SystemExit(f"rows in neither run: {', '.join(unknown)}")
        keys = [key for key in keys if key[0] in rows]
    print("| Row | Corner | Before (values) | After (values) |")
    print("|---|---|---|---|")
    for key in keys:
        print(f"| {key[0]} | {key[1]} | {span(before[key])} | {span(after[key])} |")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
