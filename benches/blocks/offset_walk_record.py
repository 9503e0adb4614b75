#!/usr/bin/env python3
"""Write the record of cmp_offset_walk's mismatch samples as a reStructuredText table."""

import argparse
import re
import statistics
import sys
import textwrap
from pathlib import Path

FIGURE = re.compile(r"^\s*(first|second)_([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
REASON = re.compile(r"^(first|second)_offset_check: (.*)$")


def searches(folder):
    """{search: {name: value}} of both searches, and the reasons where a check gave none."""
    found, reasons = {"first": {}, "second": {}}, []
    path = folder / "post.log"
    if not path.is_file():
        return found, ["no post.log" + (", run.log only" if (folder / "run.log").is_file() else " and no run.log")]
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)][match.group(2)] = float(match.group(3))
            continue
        match = REASON.match(line)
        if match:
            reasons.append(f"{match.group(1)} search: {match.group(2)}")
    for search in ("first", "second"):
        if "vos_mv" not in found[search] and not any(reason.startswith(search) for reason in reasons):
            reasons.append(f"{search} search: no offset printed")
    return found, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    arguments = parser.parse_args(argv)
    runs = sorted((Path(arguments.folder) / "spec" / "cmp_offset_walk").glob("*_sample_*"),
                  key=lambda path: int(path.name.split("_sample_")[1]))

    rows, firsts, seconds, walks = [], [], [], []
    for run in runs:
        found, reasons = searches(run)
        first, second = found["first"].get("vos_mv"), found["second"].get("vos_mv")
        walk = second - first if first is not None and second is not None else None
        if walk is not None:
            firsts.append(first)
            seconds.append(second)
            walks.append((walk, run.name.split("_sample_")[1]))
        shown = [f"{value:.4f}" if value is not None else "none" for value in (first, second, walk)]
        rows += [f"   * - {run.name.split('_sample_')[1]}"] + [f"     - {value}" for value in shown]
        rows += [f"     - {'; '.join(reasons) if reasons else 'both searches ended in their bracket'}"]

    text = ["Offset walk of the running storage", "==================================", "",
            "Each row is one fixed-seed mismatch sample of the schematic at tt, the seeds of the cmp_offset row,",
            "written by benches/blocks/offset_walk_record.py from the runs of",
            f"``{arguments.command}``.",
            "The first search is cmp_offset's, from 13.5 to 34 ns. The input then stays at its trip point",
            "while the ring runs, and the same search starts again at 163.5 ns, about 150 ns after the ring",
            "started. The walk is the second offset less the first. Each search's last step is about",
            "0.016 mV, so a walk below about 0.03 mV is within the two searches' resolution. A value shown",
            "as none was not printed, and the result column gives the checker's reason.", ""]
    if not runs:
        text += ["Not recorded: no run of cmp_offset_walk under the run folder.", ""]
    else:
        text += [".. list-table::", "   :header-rows: 1", "",
                 "   * - Sample", "     - First offset (mV)", "     - Second offset (mV)", "     - Walk (mV)",
                 "     - Result"] + rows + [""]
    if len(walks) >= 2:
        worst, sample = max(walks, key=lambda pair: abs(pair[0]))
        values = [walk for walk, _ in walks]
        summary = (f"Over the {len(walks)} samples with both offsets, the walk has a mean of "
                   f"{statistics.mean(values):.4f} mV and a sigma of {statistics.stdev(values):.4f} mV, and its "
                   f"worst is {worst:.4f} mV (sample {sample}). The offset's sigma is {statistics.stdev(firsts):.4f} "
                   f"mV in the first search and {statistics.stdev(seconds):.4f} mV in the second (sigma with n - 1).")
        text += textwrap.wrap(summary, 100) + [""]
    else:
        text += [f"{len(walks)} samples gave both offsets, too few for a sigma.", ""]
    sys.stdout.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
