#!/usr/bin/env python3
"""Per-bench run count and simulation minutes of a signoff run, for the README's CPU table.

Each run is one ngspice process on one thread (signoff runs one run a core), so a run's time from
its command file to the end of its post-processing log is its CPU time while the machine has a
core for it. The table sums those times per bench. It reads the run folders that signoff leaves
(build/signoff/jewsa/spec/BENCH/RUN/) and fails on a run folder without its logs.
"""
import argparse
import sys
from pathlib import Path


class TableError(Exception):
    """A run folder that can't give a time."""


def run_minutes(folder):
    """Minutes from a run's command file to its last log."""
    start = folder / "run.log.cmd"
    logs = [path for path in (folder / "run.log", folder / "post.log") if path.exists()]
    if not start.exists() or not logs:
        raise TableError(f"{folder} has no run.log.cmd or no log")
    return (max(path.stat().st_mtime for path in logs) - start.stat().st_mtime) / 60


def table(spec):
    """Rows of (bench, runs, minutes), in the order of the folder names."""
    rows = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TableError(f"{bench} holds no run")
        rows.append((bench.name, len(runs), sum(run_minutes(run) for run in runs)))
    if not rows:
        raise TableError(f"{spec} holds no bench")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", type=Path, help="signoff's spec folder, e.g. build/signoff/jewsa/spec")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.spec)
    except (OSError, TableError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    print("| Bench | Runs | CPU-minutes |")
    print("|---|---|---|")
    for bench, runs, minutes in rows:
        print(f"| {bench} | {runs} | {minutes:.1f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
