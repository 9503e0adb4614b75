#!/usr/bin/env python3
"""runs/standin_clock.rst: the stand-in clock against the whole clock generator (review R21).

Reads the folders that `make standin-check` leaves: FOLDER/standin from `signoff sim signoff/jewsa.toml
clkgen cmp_offset cmp_memory th_hd3` and FOLDER/full from `signoff sim benches/blocks/blocks.toml
cmp_offset_full cmp_memory_full th_hd3_full`, each at tt, ss_cold and ff_hot with nominal devices. A
run that gave no figure is written down as such, never left out.
"""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import phase_timing  # noqa: E402
import rawfile  # noqa: E402

CORNERS = [("tt", 1.2), ("ss_cold", 1.14), ("ff_hot", 1.26)]
PHASE_START = 15e-9   # cmp_offset's ring runs from about 12.6 ns; its search from 13.5 ns
CLOCK_PERIOD = 500e-12
EDGE_NAMES = ["trk0_fall_ps", "lclk0_rise_ps", "lclk0_fall_ps", "eq0_rise_ps", "az0_rise_ps", "az0_fall_ps"]
LARGE_PS = 20.0      # an edge that moves more than this has changed its shape or slot, not its delay
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# figure rows: (label, stand-in bench, whole-generator bench or None, figure, format)
FIGURES = [
    ("nominal offset after auto-zero (mV)", "cmp_offset", "cmp_offset_full", "vos_mv", "{:.4f}"),
    ("nominal offset before auto-zero (mV)", "cmp_offset", "cmp_offset_full", "vos_raw_mv", "{:.4f}"),
    ("storage memory, memory_mv (mV)", "cmp_memory", "cmp_memory_full", "memory_mv", "{:.4f}"),
    ("  of the last decision (mV)", "cmp_memory", "cmp_memory_full", "memory_decision_mv", "{:.4f}"),
    ("  of the start level (mV)", "cmp_memory", "cmp_memory_full", "memory_start_mv", "{:.4f}"),
    ("held-sample HD3 at CM 0.20 V (dBc)", "th_hd3", "th_hd3_full", "hd3_dbc", "{:.2f}"),
]


def figures(folder):
    """name = value lines of the logs of one run folder."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def run_folder(root, side, bench, corner):
    return root / side / "spec" / bench / corner


def phase(root, side, bench, corner, vdd):
    """Channel 0's edges against clk2g and its storage window, from cmp_offset's raw file."""
    path = run_folder(root, side, bench, corner) / f"{bench}.raw"
    try:
        waves = rawfile.read(path)
        lclk_az, eq_az = phase_timing.storage_window(waves, vdd, PHASE_START)
        clock = phase_timing.clock_edges(waves, vdd, CLOCK_PERIOD, 0.0)
        delays = phase_timing.edge_delays(waves, vdd, PHASE_START, clock)
    except (rawfile.RawError, phase_timing.CheckError) as error:
        return None, str(error)
    delays = {name: value * 1e12 for name, value in delays.items()}
    delays["lclk_az_ps"] = lclk_az * 1e12
    delays["eq_az_ps"] = eq_az * 1e12
    return delays, None


def table(header, rows):
    """An RST grid-free simple table."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def number(value, form):
    return "no figure" if value is None else form.format(value)


def ready_time(root, side, bench, corner, vdd):
    try:
        waves = rawfile.read(run_folder(root, side, bench, corner) / f"{bench.replace('_full', '')}.raw")
        return rawfile.last_rise(waves, "ready", vdd / 2) * 1e9
    except rawfile.RawError:
        return None


def git(*arguments):
    try:
        return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def schematic_note(root):
    """What signoff said about the netlists it ran: the figures are from the schematics unless it names a layout."""
    names = sorted(path.name for path in root.glob("*/netlists/*.spice"))
    layouts = [name for name in names if "schematic" not in name]
    if not names:
        return "the run folders hold no netlist listing, so whether the figures are from the schematic is not known"
    if layouts:
        return "some netlists are not schematics: " + ", ".join(layouts)
    return "every figure is from the schematics with estimated wire loads, since signoff ran schematic netlists only (no layout is drawn)"


def record(root, commands):
    out = []
    commit = git("rev-parse", "--short", "HEAD")
    dirty = git("status", "--porcelain", "--untracked-files=no")
    when = datetime.date.today().isoformat()
    out.append("Stand-in clock against the whole clock generator")
    out.append("=" * len(out[-1]))
    out.append("")
    out.append(f"Made by ``make standin-check`` on commit ``{commit}``{' with changes not yet committed' if dirty and dirty != 'unknown' else ''}, "
               f"{when}, with nominal devices; {schematic_note(root)}.")
    out.append("The commands::")
    out.append("")
    for command in commands:
        out.append(f"    {command}")
    out.append("")
    out.append("cmp_offset, cmp_memory and th_hd3 take their clocks from ``benches/standin_clock.sp``; their")
    out.append("copies in ``benches/blocks/`` (``cmp_offset_full``, and ``cmp_memory_full`` and ``th_hd3_full``")
    out.append("written from the benches by ``full_copy.py``) run the whole ``jw_clkgen`` on the same channel,")
    out.append("stimulus and solver settings. A difference is stand-in minus whole generator.")
    out.append("")

    out.append("Channel 0's phases")
    out.append("------------------")
    out.append("")
    out.append("From cmp_offset's raw file (one channel, ``ch0_clock``) and cmp_offset_full's, over the channel")
    out.append(f"cycles after {PHASE_START * 1e9:.0f} ns: each edge at vdd/2 as its mean delay after the clk2g rising edge")
    out.append("before it (ps, 0 to 500), and the storage window of the clkgen rows, least over the cycles.")
    out.append("clkgen is the whole generator with four channels.")
    out.append("")
    large = []
    for corner, vdd in CORNERS:
        standin, error_standin = phase(root, "standin", "cmp_offset", corner, vdd)
        full, error_full = phase(root, "full", "cmp_offset_full", corner, vdd)
        clkgen = figures(run_folder(root, "standin", "clkgen", corner))
        rows = []
        for name in EDGE_NAMES + ["lclk_az_ps", "eq_az_ps"]:
            a = standin.get(name) if standin else None
            b = full.get(name) if full else None
            difference = "" if a is None or b is None else f"{((a - b + 250) % 500 - 250) if name in EDGE_NAMES else a - b:+.1f}"
            if difference and abs(float(difference)) > LARGE_PS:
                large.append(f"{name} at {corner} ({difference} ps)")
            extra = number(clkgen.get(name), "{:.1f}") if name in ("lclk_az_ps", "eq_az_ps") else ""
            rows.append((name, number(a, "{:.1f}"), number(b, "{:.1f}"), difference, extra))
        out.append(f"{corner} (vdd {vdd} V)")
        out.append("")
        out.append(table(("edge", "stand-in", "whole generator", "difference", "clkgen"), rows))
        for side, error in (("stand-in", error_standin), ("whole generator", error_full)):
            if error:
                out.append("")
                out.append(f"{side}: no figure, {error}")
        out.append("")

    if large:
        out.append(f"Differences of more than {LARGE_PS:.0f} ps, more than the solver's step and the bridges' timing explain:")
        out.append(", ".join(large) + ". Such an edge switches in a different way on the two, not later or")
        out.append("earlier: compare the waveforms in the run folders.")
        out.append("")
    out.append("Figures")
    out.append("-------")
    out.append("")
    rows = []
    for label, bench, full_bench, name, form in FIGURES:
        for corner, vdd in CORNERS:
            a = figures(run_folder(root, "standin", bench, corner)).get(name)
            b = figures(run_folder(root, "full", full_bench, corner)).get(name)
            difference = "" if a is None or b is None else form.format(a - b)
            if difference and not difference.startswith("-"):
                difference = "+" + difference
            rows.append((label, corner, number(a, form), number(b, form), difference))
    for corner, vdd in CORNERS:
        a = ready_time(root, "standin", "cmp_memory", corner, vdd)
        b = ready_time(root, "full", "cmp_memory_full", corner, vdd)
        rows.append(("cmp_memory: ready rises at (ns)", corner, number(a, "{:.2f}"), number(b, "{:.2f}"),
                     "" if a is None or b is None else f"{a - b:+.2f}"))
    out.append(table(("figure", "corner", "stand-in", "whole generator", "difference"), rows))
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the folder that make standin-check ran into (build/standin)")
    parser.add_argument("--command", action="append", default=[], help="a command that made the runs, for the record")
    arguments = parser.parse_args(argv)
    root = Path(arguments.folder)
    if not (root / "standin").is_dir() and not (root / "full").is_dir():
        print(f"standin_record: {root} holds no standin or full run folder", file=sys.stderr)
        return 1
    print(record(root, arguments.command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
