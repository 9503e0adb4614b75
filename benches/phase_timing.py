#!/usr/bin/env python3
"""Channel 0's storage timing window, and its phase edges against the clock.

Within each channel cycle, from one sampling edge (trk0 falling) to the next, channel 0's latch clock
rises and falls, its hold pair is equalised and its comparator auto-zeroes. Two intervals bound what
the offset storage may keep (review R20, R21):

    lclk_az_ps  lclk0 falling to az0 rising: the latch's reset must be over before az stores
    eq_az_ps    eq0 rising to az0 rising: the preamplifier must forget the last sample before az

Each is taken in every cycle after the start, at vdd/2, and the smallest is printed. The eq0 rise is
the last before az0 rises in that cycle, so an eq0 that dips and rises again counts from its last rise;
an edge that comes after the one it should precede gives a negative interval. A cycle without one of
the edges gives no figure.

With --edges the script also prints each edge's mean delay after the clk2g rising edge before it
(trk0_fall_ps, lclk0_rise_ps, lclk0_fall_ps, eq0_rise_ps, az0_rise_ps, az0_fall_ps), for the
comparison of the stand-in clock with jw_clkgen. The clk2g edges are read from the raw file, or, for a
deck that does not write clk2g, placed where bench_clock.sp puts them (--period, --delay).
"""

import argparse
import sys

import numpy as np

import rawfile

EDGES = [("trk", False), ("lclk", True), ("lclk", False), ("eq", True), ("az", True), ("az", False)]
BENCH_CLOCK_MID = 15e-12  # bench_clock.sp's rising edge crosses vdd/2 this long after its delay


class CheckError(Exception):
    """The record can't give the timing, so no figure is printed."""


def cycle_windows(waves, vdd, start, cycles=None, channel=0):
    """(begin, end) of each channel cycle after start, between consecutive sampling edges."""
    time = waves["time"]
    samples = rawfile.crossings(time, rawfile.signal(waves, f"trk{channel}"), vdd / 2, rising=False)
    samples = samples[samples > start]
    if len(samples) < 2:
        raise CheckError(f"{len(samples)} sampling edges of channel {channel} after {start * 1e9:.2f} ns, too few for a cycle")
    windows = list(zip(samples[:-1], samples[1:]))
    if cycles is not None:
        if len(windows) < cycles:
            raise CheckError(f"{len(windows)} channel cycles after {start * 1e9:.2f} ns, where {cycles} are needed")
        windows = windows[:cycles]
    return windows


def storage_window(waves, vdd, start, cycles=None, channel=0):
    """Smallest lclk-fall to az-rise and eq-rise to az-rise intervals over the cycles, in seconds."""
    time = waves["time"]
    level = vdd / 2
    lclk_falls = rawfile.crossings(time, rawfile.signal(waves, f"lclk{channel}"), level, rising=False)
    eq_rises = rawfile.crossings(time, rawfile.signal(waves, f"eq{channel}"), level)
    az_rises = rawfile.crossings(time, rawfile.signal(waves, f"az{channel}"), level)
    lclk_az, eq_az = [], []
    for begin, end in cycle_windows(waves, vdd, start, cycles, channel):
        inside = lambda edges: edges[(edges >= begin) & (edges < end)]
        falls, eqs, azs = inside(lclk_falls), inside(eq_rises), inside(az_rises)
        for name, edges in (("lclk falling", falls), ("eq rising", eqs), ("az rising", azs)):
            if len(edges) == 0:
                raise CheckError(f"no {name} edge of channel {channel} between {begin * 1e9:.3f} and {end * 1e9:.3f} ns")
        az = azs[0]
        before = eqs[eqs <= az]
        eq = before[-1] if len(before) else eqs[0]
        lclk_az.append(az - falls[0])
        eq_az.append(az - eq)
    return min(lclk_az), min(eq_az)


def clock_edges(waves, vdd, period=None, delay=0.0):
    """clk2g's rising edges at vdd/2: from the raw file, or from bench_clock.sp's timing."""
    time = waves["time"]
    try:
        return rawfile.crossings(time, rawfile.signal(waves, "clk2g"), vdd / 2)
    except rawfile.RawError:
        if period is None:
            raise CheckError("the raw file has no clk2g and no --period was given") from None
    first = delay + BENCH_CLOCK_MID
    return first + period * np.arange(int((time[-1] - first) // period) + 1)


def edge_delays(waves, vdd, start, clock, cycles=None, channel=0):
    """{edge name: mean delay after the clk2g rising edge before it}, over the cycles after start."""
    time = waves["time"]
    windows = cycle_windows(waves, vdd, start, cycles, channel)
    begin, end = windows[0][0], windows[-1][1]
    delays = {}
    for line, rising in EDGES:
        name = f"{line}{channel}_{'rise' if rising else 'fall'}_ps"
        edges = rawfile.crossings(time, rawfile.signal(waves, f"{line}{channel}"), vdd / 2, rising)
        edges = edges[(edges >= begin) & (edges < end) & (edges > clock[0])]
        if len(edges) == 0:
            raise CheckError(f"no {name[:-3].replace('_', ' ')} edge in the cycles")
        before = clock[np.searchsorted(clock, edges, side="right") - 1]
        delays[name] = float(np.mean(edges - before))
    return delays


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", default="clkgen.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--after", default="rc_run", help="signal whose last rise starts the count")
    parser.add_argument("--start", type=float, default=None, help="start time in seconds, in place of --after")
    parser.add_argument("--skip", type=int, default=0, help="channel cycles (2 ns) after that rise left out")
    parser.add_argument("--cycles", type=int, default=None, help="channel cycles taken (default: all)")
    parser.add_argument("--edges", action="store_true", help="also print the edges against clk2g")
    parser.add_argument("--period", type=float, default=None, help="clock period, where the raw file has no clk2g")
    parser.add_argument("--delay", type=float, default=0.0, help="bench_clock delay, where the raw file has no clk2g")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = rawfile.supply(arguments.vdd)
    path = rawfile.run_file(arguments.raw)
    try:
        waves = rawfile.read(path)
        if arguments.start is not None:
            start = arguments.start
        else:
            start = rawfile.last_rise(waves, arguments.after, vdd / 2)
        start += arguments.skip * 2e-9
        lclk_az, eq_az = storage_window(waves, vdd, start, arguments.cycles)
        delays = {}
        if arguments.edges:
            clock = clock_edges(waves, vdd, arguments.period, arguments.delay)
            delays = edge_delays(waves, vdd, start, clock, arguments.cycles)
    except (rawfile.RawError, CheckError) as error:
        print(f"phase_timing: {error}", file=sys.stderr)
        return 1
    print(f"lclk_az_ps = {lclk_az * 1e12:.1f}")
    print(f"eq_az_ps = {eq_az * 1e12:.1f}")
    for name, value in delays.items():
        print(f"{name} = {value * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
