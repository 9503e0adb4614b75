#!/usr/bin/env python3
"""Offset of one channel after auto-zero, and the terms of its law, from a trip-point search.

The bench steps the differential input once a channel cycle against the last decision, with steps
that halve, so the input ends at the trip point. The offset V_OS adds to the input, so a decision is
sign(inp - inn + V_OS). Its law at the channel input is

    V_OS = v_ped + (dQ/(C_C + C_in) + V_OL) / A_V

with v_ped the differential sampling pedestal, dQ/(C_C + C_in) the step that the reset switches leave
on the latch inputs when az falls, V_OL the latch's own offset (minus its input differential at the
trip point) and A_V the gain from the input to the latch inputs.
"""

import argparse
import sys

import numpy as np

import rawfile

SETTLE_BEFORE = 20e-12   # latch inputs read this long before lclk rises
AZ_AFTER = 60e-12        # and this long after az falls, against the same time before it
HOLD_AFTER = 200e-12     # held sample read this long after trk falls
DECISION_AFTER = 1.2e-9  # dout read this long after lclk rises, when the decision has settled
GAIN_CYCLES = 6          # early search cycles, with large steps, that give A_V
TRIP_CYCLES = 3          # last cycles, nearest the trip point
BRACKET_SLACK = 100e-6   # decisions may disagree with the input order by as much as the storage may keep
                         # of the last decision (the memory_mv row, 0.1 mV at the channel input)


class CheckError(Exception):
    """The search can't give an offset, so no figure is printed."""


def cycles(waves, vdd, start):
    """Per channel cycle after start: sampling instant, decision instant and az release before it."""
    time = waves["time"]
    level = vdd / 2
    samples = rawfile.crossings(time, rawfile.signal(waves, "trk0"), level, rising=False)
    decisions = rawfile.crossings(time, rawfile.signal(waves, "lclk0"), level)
    releases = rawfile.crossings(time, rawfile.signal(waves, "az0"), level, rising=False)
    rows = []
    for sample in samples[samples > start]:
        after = decisions[decisions > sample]
        before = releases[releases < sample]
        if len(after) == 0 or len(before) == 0 or after[0] - sample > 1.5e-9 or sample - before[-1] > 1.5e-9:
            continue
        if after[0] + DECISION_AFTER > time[-1]:
            break
        rows.append((sample, after[0], before[-1]))
    return rows


def bracket(applied, high, final):
    """Refuse a search whose decisions never straddled its final input.

    Every input decided high must lie above every input decided low, so the trip point, and with it
    the final input, lies between the highest low and the lowest high. A decision that never changes
    (a stuck comparator, or a trip point outside the search range) leaves no bracket.
    """
    if high.all() or not high.any():
        raise CheckError(f"every decision of the search was {int(high[0])}, so it never crossed the trip point")
    lowest_high = applied[high].min()
    highest_low = applied[~high].max()
    if not highest_low - BRACKET_SLACK <= final <= lowest_high + BRACKET_SLACK:
        raise CheckError(f"the search ends at {final * 1e3:.3f} mV, outside the trip bracket "
                         f"{highest_low * 1e3:.3f} to {lowest_high * 1e3:.3f} mV")


def terms(waves, vdd, start):
    """The law's terms and the offset, in volts, from the cycles after start."""
    rows = cycles(waves, vdd, start)
    if len(rows) < GAIN_CYCLES + TRIP_CYCLES:
        raise CheckError(f"{len(rows)} search cycles after {start * 1e9:.1f} ns, too few")
    time = waves["time"]

    def read(name, instants):
        return rawfile.at(time, rawfile.signal(waves, name), instants)

    samples = np.array([row[0] for row in rows])
    decisions = np.array([row[1] for row in rows]) - SETTLE_BEFORE
    releases = np.array([row[2] for row in rows])

    applied = read("inp", samples) - read("inn", samples)
    held = read("hp", samples + HOLD_AFTER) - read("hn", samples + HOLD_AFTER)
    latch = read("xp", decisions) - read("xn", decisions)
    preamp = read("ap", decisions) - read("an", decisions)
    step = (read("xp", releases + AZ_AFTER) - read("xn", releases + AZ_AFTER)) - \
           (read("xp", releases - AZ_AFTER / 2) - read("xn", releases - AZ_AFTER / 2))
    before = releases - AZ_AFTER / 2
    stored = read("ap", before) - read("an", before) - (read("xp", before) - read("xn", before))

    early = slice(0, GAIN_CYCLES)
    spread = np.ptp(applied[early])
    if spread < 1e-3:
        raise CheckError(f"the early cycles span {spread * 1e3:.3f} mV of input, too little for a gain")
    gain = np.polyfit(applied[early], latch[early], 1)[0]
    preamp_gain = np.polyfit(applied[early], preamp[early], 1)[0]
    if gain <= 0 or preamp_gain <= 0:
        raise CheckError(f"the latch inputs move against the input (gain {gain:.3f}, preamp {preamp_gain:.3f})")

    final = rawfile.at(time, rawfile.signal(waves, "vd"), [time[-1]])[0]
    high = read("dout0", decisions + SETTLE_BEFORE + DECISION_AFTER) > vdd / 2
    # the bracket is judged in the search's own variable: the input pins also carry the other
    # channels' kick and the source's drop, which shift every applied value alike
    bracket(read("vd", samples), high, final)

    last = slice(-TRIP_CYCLES, None)
    offset = -final
    pedestal = float(np.mean(held[last] - applied[last]))
    injection = float(np.mean(step[last]))
    latch_offset = -float(np.mean(latch[last]))
    law = pedestal + (injection + latch_offset) / gain
    raw = float(np.mean(stored[last])) / preamp_gain + offset
    return {"vos": offset, "vos_raw": raw, "v_ped": pedestal, "av": gain, "dq_step": injection,
            "vol": latch_offset, "law_err": offset - law}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", default="cmp_offset.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--start", type=float, required=True, help="search start, s")
    parser.add_argument("--capacitance", type=float, required=True, help="C_C + C_in, F, for dq_fc")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = rawfile.supply(arguments.vdd)
    path = rawfile.run_file(arguments.raw)
    try:
        found = terms(rawfile.read(path), vdd, arguments.start)
    except (rawfile.RawError, CheckError) as error:
        print(f"offset_check: {error}", file=sys.stderr)
        return 1
    print(f"vos_mv = {found['vos'] * 1e3:.4f}")
    print(f"vos_raw_mv = {found['vos_raw'] * 1e3:.4f}")
    print(f"v_ped_mv = {found['v_ped'] * 1e3:.4f}")
    print(f"av = {found['av']:.4f}")
    print(f"dq_fc = {found['dq_step'] * arguments.capacitance * 1e15:.5f}")
    print(f"vol_mv = {found['vol'] * 1e3:.4f}")
    print(f"law_err_mv = {found['law_err'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
