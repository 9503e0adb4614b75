#!/usr/bin/env python3
"""What the comparator's offset storage keeps of the last decision and of the start level, at the input.

After ready the bench applies +swing, probe, -swing, probe, ... once a channel cycle. The latch input
differential just before each decision, at the probe input, should not depend on the sign of the
decision before it, nor on how long ago the channel woke up. Both are referred to the channel input by
the gain from the input to the latch inputs, taken from the swing cycles.
"""

import argparse
import sys

import numpy as np

import rawfile

SETTLE_BEFORE = 20e-12   # latch inputs read this long before lclk rises
STEADY_CYCLES = 8        # channel cycles after ready before the storage counts as settled
START_PROBES = 2         # first probe cycles after ready, one after each sign of swing


class CheckError(Exception):
    """The record can't give a figure, so none is printed."""


def probe_cycles(waves, vdd):
    """(applied input, latch input differential) of every channel cycle after ready."""
    time = waves["time"]
    level = vdd / 2
    ready = rawfile.last_rise(waves, "ready", level)
    samples = rawfile.crossings(time, rawfile.signal(waves, "trk0"), level, rising=False)
    decisions = rawfile.crossings(time, rawfile.signal(waves, "lclk0"), level)
    rows = []
    for sample in samples[samples > ready]:
        after = decisions[(decisions > sample) & (decisions < sample + 1.5e-9)]
        if len(after) == 0:
            continue
        instant = after[0] - SETTLE_BEFORE
        applied = rawfile.at(time, rawfile.signal(waves, "inp") - rawfile.signal(waves, "inn"), [sample])[0]
        latch = rawfile.at(time, rawfile.signal(waves, "xp") - rawfile.signal(waves, "xn"), [instant])[0]
        rows.append((applied, latch))
    return np.array(rows).reshape(-1, 2)


def memory(rows, swing, probe):
    """(decision memory, start memory, gain) in volts at the channel input, and the gain."""
    applied, latch = rows[:, 0], rows[:, 1]
    tolerance = swing / 4
    kind = np.select([applied > probe + swing - tolerance, applied < probe - swing + tolerance,
                      np.abs(applied - probe) < tolerance], [1, -1, 0], default=9)
    if np.any(kind == 9):
        raise CheckError("an input matches neither the swing nor the probe")
    steady = np.arange(len(rows)) >= STEADY_CYCLES
    plus, minus = steady & (kind == 1), steady & (kind == -1)
    if plus.sum() < 2 or minus.sum() < 2:
        raise CheckError(f"{plus.sum()} and {minus.sum()} settled swing cycles, too few for a gain")
    gain = (latch[plus].mean() - latch[minus].mean()) / (applied[plus].mean() - applied[minus].mean())
    if gain <= 0:
        raise CheckError(f"the latch inputs move against the input (gain {gain:.3f})")

    previous = np.concatenate([[9], kind[:-1]])
    after_plus = (kind == 0) & (previous == 1)
    after_minus = (kind == 0) & (previous == -1)
    if (steady & after_plus).sum() < 2 or (steady & after_minus).sum() < 2:
        raise CheckError("too few settled probe cycles after each sign of swing")
    settled_plus = latch[steady & after_plus].mean()
    settled_minus = latch[steady & after_minus].mean()
    decision = abs(settled_plus - settled_minus) / 2 / gain

    start = 0.0
    early = [index for index in np.nonzero((kind == 0) & ~steady)[0] if previous[index] in (1, -1)][:START_PROBES]
    if len(early) < START_PROBES:
        raise CheckError(f"{len(early)} probe cycles before the storage settles, where {START_PROBES} are needed")
    for index in early:
        reference = settled_plus if previous[index] == 1 else settled_minus
        start = max(start, abs(latch[index] - reference) / gain)
    return decision, start, gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", default="cmp_memory.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--swing", type=float, required=True, help="swing of the history cycles, V")
    parser.add_argument("--probe", type=float, required=True, help="input of the probe cycles, V")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = rawfile.supply(arguments.vdd)
    try:
        rows = probe_cycles(rawfile.read(rawfile.run_file(arguments.raw)), vdd)
        decision, start, gain = memory(rows, arguments.swing, arguments.probe)
    except (rawfile.RawError, CheckError) as error:
        print(f"memory_check: {error}", file=sys.stderr)
        return 1
    print(f"av = {gain:.4f}")
    print(f"memory_decision_mv = {decision * 1e3:.4f}")
    print(f"memory_start_mv = {start * 1e3:.4f}")
    print(f"memory_mv = {max(decision, start) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
