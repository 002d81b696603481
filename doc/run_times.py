"""Print the bench run-time table of the datasheet from the run folders of one signoff run.

Generator of the table in the datasheet, section Bench run times. Each run's time is the
span of the modification times of the files in its folder (its deck is written first, its
last output last), so it is wall time with the other runs of the check side by side.

    python3 doc/run_times.py [build/signoff/ldo/spec]
"""

import sys
from pathlib import Path

# the benches in the order of signoff/ldo.toml
ORDER = ["regulate", "accuracy", "operating", "load_step", "loop", "psrr", "startup",
         "bias_startup", "quiescent", "noise", "en_trip", "sel_trip", "model", "budget",
         "trim_search", "trim", "logic", "flow", "out2_accuracy", "out2_loop", "out2_psrr",
         "out2_startup", "quiescent2", "cross_load", "cross_enable"]


def span(folder):
    """Seconds between the first and the last file written in a run folder."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not times:
        raise SystemExit(f"empty run folder: {folder}")
    return max(times) - min(times)


def main(root):
    root = Path(root)
    if not root.is_dir():
        raise SystemExit(f"no run folders at {root}")
    found = sorted(p.name for p in root.iterdir() if p.is_dir())
    unknown = [b for b in found if b not in ORDER]
    if unknown:
        raise SystemExit(f"benches missing from the table's order: {', '.join(unknown)}")
    missing = [b for b in ORDER if b not in found]
    if missing:
        raise SystemExit(f"benches with no run folder: {', '.join(missing)}")
    print("| Bench | Runs | Summed time | Longest run |")
    print("|---|---|---|---|")
    runs_all, time_all = 0, 0.0
    for bench in ORDER:
        spans = [span(r) for r in (root / bench).iterdir() if r.is_dir()]
        if not spans:
            raise SystemExit(f"bench {bench} has no run folder")
        runs_all += len(spans)
        time_all += sum(spans)
        print(f"| {bench} | {len(spans)} | {sum(spans):,.0f} s | {max(spans):,.0f} s |")
    print(f"| all | {runs_all} | {time_all:,.0f} s | |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ldo/spec")
