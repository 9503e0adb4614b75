#!/usr/bin/env python3
"""Tracking bandwidth of one channel from a multi-tone transient: the -3 dB point of hold over source."""

import argparse
import math
import sys

import numpy as np

import rawfile

LIMIT_DB = -20 * math.log10(math.sqrt(2))


class CheckError(Exception):
    """The record can't give a bandwidth, so no figure is printed."""


def gains(time, source, held, frequencies):
    """|held/source| at each tone, by projecting both on the tone over the record."""
    span = time[-1] - time[0]
    found = []
    for frequency in frequencies:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
            raise CheckError(f"the {span * 1e9:.3f} ns record holds {cycles:.3f} periods of {frequency / 1e9:.2f} GHz")
        phasor = np.exp(-2j * math.pi * frequency * time)
        driven = np.trapezoid(source * phasor, time)
        answer = np.trapezoid(held * phasor, time)
        if abs(driven) == 0:
            raise CheckError(f"the source holds no tone at {frequency / 1e9:.2f} GHz")
        found.append(abs(answer / driven))
    return np.array(found)


def crossing(frequencies, values):
    """Where the gain first falls through -3 dB, linear in dB against log frequency between tones."""
    levels = 20 * np.log10(values)
    if levels[0] < LIMIT_DB:
        raise CheckError(f"the gain is {levels[0]:.2f} dB at the lowest tone already")
    for index in range(1, len(levels)):
        if levels[index] < LIMIT_DB:
            low, high = np.log10(frequencies[index - 1]), np.log10(frequencies[index])
            share = (LIMIT_DB - levels[index - 1]) / (levels[index] - levels[index - 1])
            return 10 ** (low + share * (high - low))
    raise CheckError(f"no -3 dB point below {frequencies[-1] / 1e9:.2f} GHz, the highest tone")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="th_ac.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--base", type=float, required=True, help="tone grid, Hz")
    parser.add_argument("--tones", required=True, help="tone numbers on the grid, with commas between them")
    parser.add_argument("--start", type=float, required=True, help="record start, s")
    parser.add_argument("--stop", type=float, required=True, help="record end, s")
    arguments = parser.parse_args(argv)

    frequencies = arguments.base * np.array([int(tone) for tone in arguments.tones.split(",")], dtype=float)
    try:
        waves = rawfile.read(rawfile.run_file(arguments.raw))
        time = waves["time"]
        if time[0] > arguments.start + 1e-12 or time[-1] < arguments.stop - 1e-12:
            raise CheckError(f"the run covers {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, not the record")
        grid = np.linspace(arguments.start, arguments.stop, 8001)
        source = np.interp(grid, time, rawfile.signal(waves, "srcp") - rawfile.signal(waves, "srcn"))
        held = np.interp(grid, time, rawfile.signal(waves, "hp") - rawfile.signal(waves, "hn"))
        values = gains(grid, source, held, frequencies)
        bandwidth = crossing(frequencies, values)
    except (rawfile.RawError, CheckError) as error:
        print(f"bandwidth_check: {error}", file=sys.stderr)
        return 1
    print(f"gain_lf_db = {20 * math.log10(values[0]):.3f}")
    print(f"bw_ghz = {bandwidth / 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
