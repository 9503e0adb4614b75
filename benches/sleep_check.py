#!/usr/bin/env python3
"""Supply current in power-down and the state of ready around it, from the sleep bench's record."""

import argparse
import sys

import numpy as np

import rawfile


class CheckError(Exception):
    """The record can't give a figure, so none is printed."""


def window(text):
    """start:stop in seconds."""
    start, stop = (float(part) for part in text.split(":"))
    if not start < stop:
        raise argparse.ArgumentTypeError(f"{text} is not a window")
    return start, stop


def average(time, values, span):
    """Time average over a window, trapezoidal, since the simulator's steps vary."""
    start, stop = span
    if start < time[0] or stop > time[-1]:
        raise CheckError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return np.trapezoid(np.interp(grid, time, values), grid) / (stop - start)


def peak(time, values, span):
    start, stop = span
    if start < time[0] or stop > time[-1]:
        raise CheckError(f"the window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    inside = (time >= start) & (time <= stop)
    return max(np.interp([start, stop], time, values).max(), values[inside].max(initial=-np.inf))


def supply_current(waves):
    """Current drawn from vdda and vddc together, positive into the macro."""
    return -(rawfile.signal(waves, "i(vdda)") + rawfile.signal(waves, "i(vddc)"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="sleep.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--running", type=window, required=True, help="clocks running, ready high")
    parser.add_argument("--stopped", type=window, nargs="+", required=True, help="asleep with the clocks stopped")
    parser.add_argument("--asleep", type=window, nargs="+", required=True, help="where ready must stay low")
    parser.add_argument("--woken", type=window, required=True, help="where ready must have risen")
    arguments = parser.parse_args(argv)

    try:
        waves = rawfile.read(rawfile.run_file(arguments.raw))
        time = waves["time"]
        current = supply_current(waves)
        ready = rawfile.signal(waves, "ready")
        running = average(time, current, arguments.running)
        stopped = [average(time, current, span) for span in arguments.stopped]
        asleep = max(peak(time, ready, span) for span in arguments.asleep)
        woken = peak(time, ready, arguments.woken)
    except (rawfile.RawError, CheckError) as error:
        print(f"sleep_check: {error}", file=sys.stderr)
        return 1
    print(f"idd_run_ua = {running * 1e6:.3f}")
    for index, value in enumerate(stopped):
        print(f"idd_stop{index}_ua = {value * 1e6:.4f}")
    print(f"idd_ua = {max(stopped) * 1e6:.4f}")
    print(f"ready_sleep_v = {asleep:.4f}")
    print(f"ready_woke = {woken:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
