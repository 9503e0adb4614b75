#!/usr/bin/env python3
"""Table of the crossed-corner runs for runs/crossed_corners.rst, from the folders that
`signoff sim benches/blocks/crossed.toml BENCH --corner CROSSING --out FOLDER/BENCH_CROSSING` left.

Each bench gives a few figures and a test of whether the block held there. A run that gave no
figure is written down as such, never left out.
"""
import argparse
import re
import sys
from pathlib import Path

CROSSINGS = ["ss_hv_cold", "ff_lv_hot", "sf_lv_cold", "sf_hv_hot", "fs_lv_cold", "fs_hv_hot",
             "ss_cold_bcs", "ff_hot_wcs"]

# bench: (figures shown, test of the block, what the test asks)
BENCHES = {
    "th_hd3": (["hd3_dbc", "vterm_v", "held_peak_mv"],
               lambda f: f["hd3_dbc"] <= -45 and f["vterm_v"] <= 1.32,
               "HD3 <= -45 dBc and no device pair above 1.32 V"),
    "sf_block": (["source_headroom_mv", "gain_mid", "follower_vsg_mv"],
                 lambda f: f["source_headroom_mv"] > 0,
                 "follower current source out of triode at the tone's peak"),
    "cmp_block": (["av", "pair_headroom", "tail_headroom", "decision_1mv_ps", "tau_ns"],
                  lambda f: f["pair_headroom"] > 0 and f["tail_headroom"] > 0 and f["decision_1mv_ps"] < 500,
                  "preamplifier pair and tail out of triode, decision at 1 mV within its 500 ps slot"),
    "cmp_memory": (["memory_mv", "av"], lambda f: f["memory_mv"] <= 0.1, "memory_mv <= 0.1 mV"),
    "bias_block": (["vbn_settle_ns", "vbp_settle_ns", "vrl_settle_ns", "vrl_v"],
                   lambda f: max(f["vbn_settle_ns"], f["vbp_settle_ns"], f["vrl_settle_ns"]) <= 20,
                   "every bias within 20 ns of bias_en (the sequencer waits 10 clk500 cycles)"),
    "clkgen": (["phase_pulses", "gate_fall_ps", "clock_mw"], lambda f: f["phase_pulses"] == 1,
               "exactly one pulse a channel cycle on every phase line"),
}

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(folder):
    """name = value lines of every log under a run folder."""
    found = {}
    for log in sorted(folder.rglob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = VALUE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def rows(root):
    for bench, (shown, test, _) in BENCHES.items():
        for crossing in CROSSINGS:
            folder = root / f"{bench}_{crossing}"
            found = figures(folder) if folder.exists() else {}
            if not all(name in found for name in shown):
                missing = [name for name in shown if name not in found]
                yield bench, crossing, "no figure (" + ", ".join(missing) + ")", "not run or failed"
                continue
            text = ", ".join(f"{name} {found[name]:.4g}" for name in shown)
            yield bench, crossing, text, "held" if test(found) else "NOT HELD"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("root", type=Path, help="folder holding BENCH_CROSSING run folders")
    arguments = parser.parse_args(argv)
    if not arguments.root.is_dir():
        print(f"crossed_record: no folder {arguments.root}", file=sys.stderr)
        return 1
    print(".. list-table::")
    print("   :header-rows: 1")
    print("   :widths: 12 12 56 10")
    print()
    print("   * - Block bench")
    print("     - Crossing")
    print("     - Figures")
    print("     - Held")
    for bench, crossing, text, held in rows(arguments.root):
        print(f"   * - {bench}")
        print(f"     - {crossing}")
        print(f"     - {text}")
        print(f"     - {held}")
    print()
    print("What each bench asks of its block:")
    print()
    for bench, (_, _, asks) in BENCHES.items():
        print(f"- {bench}: {asks}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
