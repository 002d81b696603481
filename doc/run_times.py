"""Print the bench run-time table of the datasheet from the run folders of one signoff run.

Generator of the tables in the datasheet, section Bench run times. Each run's time is the
span of the modification times of the files in its folder (its deck is written first, its
last output last), so it is wall time with the other runs of the check side by side. The
benches are listed in the order of the configuration that made the run.

    python3 doc/run_times.py [build/signoff/ldo/spec] [--config signoff/ldo.toml]
"""

import argparse
import tomllib
from pathlib import Path


def bench_order(config):
    """Names of the [[bench]] tables of a configuration, in file order."""
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    if not benches:
        raise SystemExit(f"no [[bench]] in {config}")
    return [bench["name"] for bench in benches]


def span(folder):
    """Seconds between the first and the last file written in a run folder."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not times:
        raise SystemExit(f"empty run folder: {folder}")
    return max(times) - min(times)


def main(root, order):
    root = Path(root)
    if not root.is_dir():
        raise SystemExit(f"no run folders at {root}")
    found = sorted(p.name for p in root.iterdir() if p.is_dir())
    unknown = [b for b in found if b not in order]
    if unknown:
        raise SystemExit(f"benches missing from the table's order: {', '.join(unknown)}")
    missing = [b for b in order if b not in found]
    if missing:
        raise SystemExit(f"benches with no run folder: {', '.join(missing)}")
    print("| Bench | Runs | Summed time | Longest run |")
    print("|---|---|---|---|")
    runs_all, time_all = 0, 0.0
    for bench in order:
        spans = [span(r) for r in (root / bench).iterdir() if r.is_dir()]
        if not spans:
            raise SystemExit(f"bench {bench} has no run folder")
        runs_all += len(spans)
        time_all += sum(spans)
        print(f"| {bench} | {len(spans)} | {sum(spans):,.0f} s | {max(spans):,.0f} s |")
    print(f"| all | {runs_all} | {time_all:,.0f} s | |")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="bench run-time table of one signoff run")
    parser.add_argument("runs", nargs="?", default="build/signoff/ldo/spec")
    parser.add_argument("--config", default="signoff/ldo.toml")
    arguments = parser.parse_args()
    main(arguments.runs, bench_order(arguments.config))
