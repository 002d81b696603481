#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("crossings/ldo_crossings.toml")
RUNS = Path("build/crossings")
RECORD = Path("doc/crossings.md")
FAILED = "no figure (run failed)"
PASSIVES = ("res", "cap", "hbt")


class Unreadable(Exception):
    pass


def read_text(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read {path}: {error}")


def read_csv(path, columns):
    reader = csv.DictReader(read_text(path).splitlines())
    if missing := [name for name in columns if name not in (reader.fieldnames or [])]:
        raise Unreadable(f"{path} has no column {', '.join(missing)}")
    lines = list(reader)
    for number, line in enumerate(lines, 2):
        if any(line[name] in (None, "") for name in columns):
            raise Unreadable(f"{path} line {number} is incomplete")
        try:
            float(line["value"])
        except ValueError:
            raise Unreadable(f"{path} line {number} holds {line['value']!r}, not a number")
    return lines


def read_table(path, columns):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2:
        raise Unreadable(f"{path} holds no table")
    header = split_row(lines[0])
    if missing := [name for name in columns if name not in header]:
        raise Unreadable(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_row(line)
        if len(cells) != len(header):
            raise Unreadable(f"{path} line {number} has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise Unreadable(f"not a table row: {line!r}")
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


# CONFIGURATION
def read_config(path):
    try:
        return tomllib.loads(read_text(ROOT / path))
    except tomllib.TOMLDecodeError as error:
        raise Unreadable(f"{path}: {error}")


def spec_rows(path=CONFIG):
    """Every [[spec]] row of a configuration and the files it includes, by name."""
    config = read_config(path)
    included = config.get("include", [])
    rows = {}
    for other in [included] if isinstance(included, str) else included:
        rows.update(spec_rows(Path(other)))
    for row in config.get("spec", []):
        if "name" not in row:
            raise Unreadable(f"{path} has a [[spec]] row without a name")
        if row["name"] in rows:
            raise Unreadable(f"{path} repeats the [[spec]] row {row['name']}")
        rows[row["name"]] = row
    return rows


def limit_words(row):
    words = [f"{word} {row[key]:g}" for word, key in (("at least", "min"), ("at most", "max")) if key in row]
    return ", ".join(words) or "no limit"


# CORNERS
def crossing_corners(chosen=None):
    config = read_config(CONFIG)
    corners = config.get("corner", [])
    if not corners:
        raise Unreadable(f"{CONFIG} defines no corner")
    for corner in corners:
        needed = ("name", "process", "vdd", "temp", *PASSIVES, "params")
        if missing := [key for key in needed if key not in corner]:
            raise Unreadable(f"{CONFIG} corner {corner.get('name', '?')} has no {', '.join(missing)}")
        if "vlogic" not in corner["params"]:
            raise Unreadable(f"{CONFIG} corner {corner['name']} sets no vlogic")
    if chosen is None:
        return corners
    if unknown := [name for name in chosen if name not in {corner["name"] for corner in corners}]:
        raise Unreadable(f"{CONFIG} defines no crossing {', '.join(unknown)}")
    return [corner for corner in corners if corner["name"] in chosen]


# ONE RUN
def read_run(folder, corner, bench, specs):
    output = read_text(folder / "output.txt")
    status_text = read_text(folder / "exit_status").strip()
    if not status_text.isdigit():
        raise Unreadable(f"{folder / 'exit_status'} holds {status_text!r}, not an exit status")
    status = int(status_text)

    printed = [match.groups() for match in re.finditer(r"(?m)^row (\S+), ([^:]+): ", output)]
    finished = re.search(r"(?m)^Not a sign-off\. (.+?); runs in ", output)
    if not output.strip():
        return failed_rows(bench, corner, printed), "printed nothing"
    if status > 1 or not finished or not printed:
        return failed_rows(bench, corner, printed), f"exit status {status} without a finished row list"
    netlists = finished.group(1)

    values = read_csv(folder / "values.csv", ("row", "where", "value", "unit", "netlist"))
    table = read_table(folder / "table.md", ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"))
    if len(table) != len(printed):
        raise Unreadable(f"{folder} prints {len(printed)} rows but its table.md holds {len(table)}")

    rows, failed = [], ""
    for (name, said), line in zip(printed, table):
        if line["Status"] not in (said, said + " (stretch)"):
            raise Unreadable(f"{folder} prints {name} as {said!r} but its table.md says {line['Status']!r}")
        if name not in specs:
            raise Unreadable(f"{folder} prints row {name}, which no [[spec]] of {CONFIG} defines")
        limit = limit_words(specs[name])
        if line["Limit"] != limit:
            raise Unreadable(f"{folder} row {name} has the limit {line['Limit']!r}, but its [[spec]] gives {limit!r}")
        own = [entry for entry in values if entry["row"] == name]
        if said == "not measured" or not own:
            rows.append(failed_row(bench, corner, name))
            failed = failed or f"row {name} has no value"
            continue
        where = line["Where"]
        if where != corner and not where.startswith(corner + " "):
            raise Unreadable(f"{folder} row {name} is worst at {where!r}, outside {corner}")
        spread = line["Least"] if line["Least"] == line["Greatest"] else f"{line['Least']} to {line['Greatest']}"
        rows.append({
            "bench": bench, "name": name, "corner": corner, "value": spread, "unit": line["Unit"],
            "limit": limit, "worst": line["Worst"], "at": where[len(corner):].strip() or "-",
            "status": line["Status"], "netlists": {entry["netlist"] for entry in own}, "source": netlists,
        })

    # signoff exits 1 on a missed row that gates, so any other exit with every row measured is a fault.
    gating_miss = any(row["status"].startswith("missed") and not row["status"].endswith("(stretch)") for row in rows)
    if not failed and status != int(gating_miss):
        return failed_rows(bench, corner, printed), f"exit status {status} does not match its rows"
    return rows, failed


def failed_row(bench, corner, name):
    return {"bench": bench, "name": name, "corner": corner, "value": "", "unit": "", "limit": "",
            "worst": "", "at": "-", "status": FAILED, "netlists": set(), "source": ""}


def failed_rows(bench, corner, printed):
    return [failed_row(bench, corner, name) for name, _ in printed] or [failed_row(bench, corner, "every row")]


# RECORD
def cell(text):
    return str(text).replace("|", r"\|")


def table(header, lines):
    return ["| " + " | ".join(header) + " |", "|---" * len(header) + "|",
            *("| " + " | ".join(cell(word) for word in line) + " |" for line in lines)]


def passives(corner):
    chosen = {corner[key] for key in PASSIVES}
    return chosen.pop() if len(chosen) == 1 else ", ".join(f"{key} {corner[key]}" for key in PASSIVES)


def volts(value):
    text = f"{value:g}"
    return (text if "." in text or "e" in text else text + ".0") + " V"


def netlist_words(rows):
    found = set().union(*(row["netlists"] for row in rows))
    sources = sorted({row["source"] for row in rows if row["source"]})
    cells = [match.group(1) for match in map(re.compile(r"Schematic of (.+)").fullmatch, sources) if match]
    if found == {"schematic"} and len(sources) == len(cells) == 1:
        return f"the schematic of {cells[0]}"
    # signoff/ldo.toml gives both drawn cells their layout keys, so their configured netlists are the extractions.
    if found == {"configured"} and sources == ["Configured netlists"]:
        return ("ldo_core and ldo_channel2 as extracted from their layouts (wiring capacitance) wherever the bench "
                "uses them, with the divider, the tap selector, the capacitors and the top levels as schematic")
    return "; ".join(sources)


def write_record(corners, benches, runs):
    lines = [
        "# Corner crossings",
        "",
        "This file is generated by `make crossings` through crossings/record.py and must not be edited by hand.",
        "",
        "The sign-off corners pair slow devices with low VIN and worst-case passives, and fast devices with "
        "high VIN and best-case passives. The specification allows VIN from 2.5 to 3.0 V at either process "
        "corner and lets the passives fall independently of the devices, so the short benches of both outputs "
        "and of cross-regulation are also run once at the crossings below. These runs are outside CI and are "
        "not a sign-off. The EN and EN2 high levels stay at the chip logic level of the process corner, and "
        "VREF is 1.2 V.",
        "",
        *table(["Crossing", "Process", "Temperature", "VIN", "Passives", "EN high level"],
               [[corner["name"], corner["process"], f"{corner['temp']:g} C", volts(corner["vdd"]),
                 passives(corner), volts(corner["params"]["vlogic"])] for corner in corners]),
        "",
        "This record is made by `make crossings`, which runs "
        "`signoff sim crossings/ldo_crossings.toml BENCH --corner CROSSING` for every bench and crossing. "
        "A row that sets VIN in its own conditions runs at those values at every crossing, and the Worst at "
        "column names the condition of its worst value. A row with mismatch samples draws them at the "
        "crossing as well. The Limit column is that of the row's [[spec]] entry in the sign-off configuration, "
        "and the Status column is the one that signoff writes in its table.md.",
    ]

    for bench in benches:
        rows = [row for corner in corners for row in runs[corner["name"], bench][0]]
        command = f"`signoff sim crossings/ldo_crossings.toml {bench} --corner CROSSING`"
        netlists = netlist_words(rows)
        lines += ["", f"## {bench}", "",
                  f"From {command}, on {netlists}." if netlists else f"No run of {command} finished.", ""]
        lines += table(["Row", "Crossing", "Value or range", "Unit", "Limit", "Worst at", "Status"],
                       [[row["name"], row["corner"], row["value"], row["unit"], row["limit"], row["at"], row["status"]]
                        for row in rows])

    misses = [row for bench in benches for corner in corners for row in runs[corner["name"], bench][0]
              if row["status"] == FAILED or row["status"].startswith("missed")]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["Rows that missed their limit or have no figure, from the runs above.", ""]
        lines += table(["Bench", "Row", "Crossing", "Worst", "Unit", "Limit", "Worst at", "Status"],
                       [[row["bench"], row["name"], row["corner"], row["worst"], row["unit"], row["limit"], row["at"],
                         row["status"]] for row in misses])
    else:
        lines.append("None. Every row met its limit or is reported only.")

    (ROOT / RECORD).write_text("\n".join(lines) + "\n")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="record.py")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--crossings", help="the crossings that were run, separated by spaces (default: every one)")
    arguments = parser.parse_args(argv)
    benches = arguments.benches
    try:
        corners = crossing_corners(arguments.crossings.split() if arguments.crossings is not None else None)
        specs = spec_rows()
        names = [corner["name"] for corner in corners]
        base = ROOT / RUNS
        found = {(path.parent.name, path.name) for path in base.glob("*/*/") if path.is_dir()}
        expected = {(corner, bench) for corner in names for bench in benches}
        if missing := sorted(expected - found):
            raise Unreadable("no run folder " + ", ".join(f"{RUNS}/{corner}/{bench}" for corner, bench in missing))
        if extra := sorted(found - expected):
            raise Unreadable("unexpected run folder " + ", ".join(f"{RUNS}/{corner}/{bench}" for corner, bench in extra))
        runs = {(corner, bench): read_run(base / corner / bench, corner, bench, specs)
                for corner, bench in sorted(expected)}
    except Unreadable as error:
        print(f"record.py: {error}", file=sys.stderr)
        return 1

    misses = write_record(corners, benches, runs)
    failed = [f"{bench} at {corner} ({reason})" for (corner, bench), (_, reason) in sorted(runs.items()) if reason]
    print(f"wrote {RECORD}: {len(misses)} rows missed or without a figure")
    if failed:
        print("record.py: failed runs: " + ", ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
