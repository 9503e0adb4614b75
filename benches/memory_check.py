#!/usr/bin/env python3
"""What the comparator's offset storage keeps of the last decision, the start level and a held input, at the input.

After ready the bench applies +swing, probe, -swing, probe, ... once a channel cycle, and then holds one
swing to the end. The threshold error of each decision is the latch input differential just before
lclk less what the held sample puts there. It should not depend on the sign of the decision before
it, on how long ago the channel woke up, nor on how long one sign of input has been held. Every
pulse moves the stored error a share alpha of the way to its settled value, so the error walks
geometrically after ready and again once the input is held. alpha is fitted to both walks, and
each term is judged on cycles at least 3/alpha into its walk. The terms are referred to the
channel input by the gain from the input to the latch inputs.
"""

import argparse
import math
import sys

import numpy as np

import rawfile

SETTLE_BEFORE = 20e-12   # latch inputs read this long before lclk rises
HOLD_AFTER = 200e-12     # held sample read this long after trk falls
START_PROBES = 2         # first probe cycles after ready, one after each sign of swing
HELD_JUDGED = 1          # held cycles needed beyond 3/alpha
WALK_FLOOR = 2e-6        # at the input; a smaller walk gives no alpha
SHARES = np.arange(0.001, 1.0, 0.001)


class CheckError(Exception):
    """The record can't give a figure, so none is printed."""


def probe_cycles(waves, vdd):
    """(applied input, held sample, latch input differential) of every channel cycle after ready."""
    time = waves["time"]
    level = vdd / 2
    ready = rawfile.last_rise(waves, "ready", level)
    samples = rawfile.crossings(time, rawfile.signal(waves, "trk0"), level, rising=False)
    decisions = rawfile.crossings(time, rawfile.signal(waves, "lclk0"), level)
    applied = rawfile.signal(waves, "inp") - rawfile.signal(waves, "inn")
    held = rawfile.signal(waves, "hp") - rawfile.signal(waves, "hn")
    latch = rawfile.signal(waves, "xp") - rawfile.signal(waves, "xn")
    rows = []
    for sample in samples[samples > ready]:
        after = decisions[(decisions > sample) & (decisions < sample + 1.5e-9)]
        if len(after) == 0:
            continue
        rows.append((rawfile.at(time, applied, [sample])[0],
                     rawfile.at(time, held, [sample + HOLD_AFTER])[0],
                     rawfile.at(time, latch, [after[0] - SETTLE_BEFORE])[0]))
    return np.array(rows).reshape(-1, 3)


def walk_share(error, kind, previous, start):
    """The share per pulse, and the sizes of the walk after ready and of the held walk, at the latch.

    Cycles before start alternate, and each of the four kinds of cycle settles to its own error;
    cycles from start on hold one input and settle to one error. Both walks shrink by 1 - alpha a
    cycle, which is fitted by least squares over a grid of alpha.
    """
    index = np.arange(len(error))
    alternating = index < start
    columns = [alternating & (kind == 1), alternating & (kind == -1),
               alternating & (kind == 0) & (previous == 1), alternating & (kind == 0) & (previous == -1)]
    # a probe whose swing came before ready has no kind of its own
    known = np.logical_or.reduce(columns) | ~alternating
    columns = [column[known].astype(float) for column in columns] + [(~alternating)[known].astype(float)]
    best = None
    for share in SHARES:
        walks = [np.where(alternating, (1 - share) ** index, 0.0)[known],
                 np.where(alternating, 0.0, (1 - share) ** np.clip(index - start, 0, None))[known]]
        matrix = np.column_stack(columns + walks)
        fit = np.linalg.lstsq(matrix, error[known], rcond=None)[0]
        residual = np.sum((matrix @ fit - error[known]) ** 2)
        if best is None or residual < best[0]:
            best = (residual, share, fit[-2], fit[-1])
    return best[1:]


def memory(rows, swing, probe):
    """Figures in volts at the channel input, the gain and alpha, as a dict."""
    applied, held, latch = rows[:, 0], rows[:, 1], rows[:, 2]
    tolerance = swing / 4
    kind = np.select([applied > probe + swing - tolerance, applied < probe - swing + tolerance,
                      np.abs(applied - probe) < tolerance], [1, -1, 0], default=9)
    if np.any(kind == 9):
        raise CheckError("an input matches neither the swing nor the probe")
    previous = np.concatenate([[9], kind[:-1]])

    # HELD RUN
    sign = kind[-1] if len(kind) else 0
    start = len(kind)
    while start > 0 and kind[start - 1] == sign:
        start -= 1
    if sign == 0 or len(kind) - start < 2:
        raise CheckError("the record does not end with one sign of swing held")
    index = np.arange(len(kind))
    alternating = index < start

    # GAINS
    plus, minus = alternating & (kind == 1), alternating & (kind == -1)
    if plus.sum() < 1 or minus.sum() < 1:
        raise CheckError(f"{plus.sum()} and {minus.sum()} alternating swing cycles, too few for a gain")
    spread = latch[plus].mean() - latch[minus].mean()
    gain = spread / (applied[plus].mean() - applied[minus].mean())
    held_gain = spread / (held[plus].mean() - held[minus].mean())
    if gain <= 0 or held_gain <= 0:
        raise CheckError(f"the latch inputs move against the input (gain {gain:.3f})")
    error = latch - held_gain * held

    # WALKS
    share, after_ready, after_hold = walk_share(error, kind, previous, start)
    if max(abs(after_ready), abs(after_hold)) / gain < WALK_FLOOR:
        raise CheckError(f"neither walk reaches {WALK_FLOOR * 1e6:.0f} uV at the input, so alpha is unknown")
    settle = math.ceil(3 / share)
    steady = alternating & (index >= settle)

    # DECISION
    after_plus = steady & (kind == 0) & (previous == 1)
    after_minus = steady & (kind == 0) & (previous == -1)
    if after_plus.sum() < 1 or after_minus.sum() < 1:
        raise CheckError(f"no alternating probe after each sign of swing beyond 3/alpha = {3 / share:.1f} cycles")
    settled_plus = error[after_plus].mean()
    settled_minus = error[after_minus].mean()
    decision = abs(settled_plus - settled_minus) / 2 / gain

    # START
    early = np.nonzero(alternating & (kind == 0) & (previous != 9))[0][:START_PROBES]
    if len(early) < START_PROBES:
        raise CheckError(f"{len(early)} probe cycles after ready, where {START_PROBES} are needed")
    start_term = max(abs(error[cycle] - (settled_plus if previous[cycle] == 1 else settled_minus)) / gain
                     for cycle in early)

    # HELD INPUT
    # the run's first cycle follows an alternating probe, so it is the reference when settled
    reference = (steady | (index == start)) & (kind == sign) & (index <= start)
    judged = index >= start + settle
    if start < settle or judged.sum() < HELD_JUDGED:
        raise CheckError(f"the swing is held {len(kind) - start} cycles from cycle {start} after ready, "
                         f"where 3/alpha = {3 / share:.1f} (alpha {share:.3f}) asks for "
                         f"{settle + HELD_JUDGED} from cycle {settle} on")
    held_term = abs(error[judged].mean() - error[reference].mean()) / gain

    return {"decision": decision, "start": start_term, "held": held_term, "gain": gain, "alpha": share}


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
        found = memory(rows, arguments.swing, arguments.probe)
    except (rawfile.RawError, CheckError) as error:
        print(f"memory_check: {error}", file=sys.stderr)
        return 1
    print(f"av = {found['gain']:.4f}")
    print(f"memory_alpha = {found['alpha']:.3f}")
    print(f"memory_decision_mv = {found['decision'] * 1e3:.4f}")
    print(f"memory_start_mv = {found['start'] * 1e3:.4f}")
    print(f"memory_held_mv = {found['held'] * 1e3:.4f}")
    print(f"memory_mv = {max(found['decision'], found['start'], found['held']) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
