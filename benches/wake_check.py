#!/usr/bin/env python3
"""Enable to first valid decision, over every wake in the run.

Each wake runs from a rise of en to its next fall (or the run's end). Its decisions after ready are
captured on dclk and judged as in the macro bench; a wrong one voids the figure.
"""

import argparse
import sys


import macro_check
import rawfile

MIN_JUDGED = 24  # judged decisions needed in each wake


def wakes(waves, vdd):
    """(en rise, ready rise, end) of each wake."""
    time = waves["time"]
    level = vdd / 2
    enable = rawfile.signal(waves, "en")
    rises = rawfile.crossings(time, enable, level)
    falls = rawfile.crossings(time, enable, level, rising=False)
    ready = rawfile.crossings(time, rawfile.signal(waves, "ready"), level)
    found = []
    for rise in rises:
        end = min([fall for fall in falls if fall > rise], default=time[-1])
        inside = ready[(ready > rise) & (ready < end)]
        if len(inside) != 1:
            raise macro_check.CheckError(f"the wake at {rise * 1e9:.2f} ns has {len(inside)} rises of ready")
        found.append((rise, inside[0], end))
    if not found:
        raise macro_check.CheckError("en never rose")
    return found


def check(waves, tone, vdd, level):
    """Worst wake time in seconds, after judging every wake's decisions."""
    found = wakes(waves, vdd)
    words = [macro_check.capture_words(waves, vdd, ready, end) for _, ready, end in found]
    samples = [sample for sample in macro_check.held_samples(waves, vdd)
               if any(ready - 4e-9 < sample[0] < end for _, ready, end in found)]
    gain, delay = macro_check.fit(samples, tone)
    delay = macro_check.check_fit(gain, delay, macro_check.trk_lag(waves, vdd), tone)
    times = []
    for (rise, ready, _), captured in zip(found, words):
        judged, misses, _ = macro_check.judge(captured, tone, gain, delay, level)
        if misses:
            raise macro_check.CheckError(f"{misses} wrong decisions after ready at {ready * 1e9:.2f} ns")
        if judged < MIN_JUDGED:
            raise macro_check.CheckError(f"{judged} judged decisions after ready at {ready * 1e9:.2f} ns")
        times.append(captured[0].capture - rise)
    return max(times), times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", default="wake.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="peak differential, V")
    parser.add_argument("--level", type=float, default=4.5e-3)
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = rawfile.supply(arguments.vdd)
    path = rawfile.run_file(arguments.raw)
    try:
        worst, times = check(rawfile.read(path), macro_check.Tone(arguments.frequency, arguments.amplitude),
                             vdd, arguments.level)
    except (rawfile.RawError, macro_check.CheckError) as error:
        print(f"wake_check: {error}", file=sys.stderr)
        return 1
    for index, value in enumerate(times):
        print(f"wake{index}_ns = {value * 1e9:.3f}")
    print(f"wake_ns = {worst * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
