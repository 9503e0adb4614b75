#!/usr/bin/env python3
"""Write the mismatch record of the macro and wake runs as a reStructuredText table."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SHOWN = {"macro": ["misses", "judged", "skew_ps", "fit_delay_ps", "power_mw"],
         "wake": ["wake0_ns", "wake1_ns", "wake_ns"]}


def figures(folder):
    """name: value of every figure a run printed, and the reason where its check gave none."""
    found, reasons = {}, []
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            reasons.append(f"no {name}")
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                found[match.group(1)] = match.group(2)
            elif re.match(r"^\w+_check: ", line):
                reasons.append(line.split(": ", 1)[1])
    return found, reasons


def table(root, bench, title):
    runs = sorted((root / bench).glob("*_sample_*"),
                  key=lambda path: (path.name.split("_sample_")[0], int(path.name.split("_sample_")[1])))
    if not runs:
        # written down plainly, so that a record of one bench alone says what it lacks
        return [title, "-" * len(title), "", f"Not recorded: no mismatch run of {bench} under the run folder.", ""]
    columns = SHOWN[bench]
    lines = [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Sample"] + [f"     - {column}" for column in columns] + ["     - Result"]
    for run in runs:
        corner, sample = run.name.split("_sample_")
        found, reasons = figures(run)
        result = "; ".join(reasons) if reasons else "every figure printed"
        lines += [f"   * - {corner}", f"     - {sample}"]
        lines += [f"     - {found.get(column, 'none')}" for column in columns]
        lines += [f"     - {result}"]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the record")
    parser.add_argument("--note", default="", help="a paragraph on how the runs were made, for the record")
    arguments = parser.parse_args(argv)
    root = Path(arguments.folder) / "spec"
    text = ["Macro and wake with mismatch", "============================", "",
            "Each row is one fixed-seed mismatch sample of the schematic, written by benches/mc/record.py from",
            f"the runs of ``{arguments.command}``. A figure shown as none was not printed, and the result",
            "column gives the checker's reason.", ""]
    if arguments.note:
        text += [arguments.note, ""]
    text += table(root, "macro", "Macro at 2 GS/s")
    text += table(root, "wake", "Wake")
    sys.stdout.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
