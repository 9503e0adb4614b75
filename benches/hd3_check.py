#!/usr/bin/env python3
"""HD3 of one channel's held follower outputs, from a coherent record."""

import argparse
import sys

import numpy as np

import rawfile

HOLD_SHARE = 0.9  # held sample taken this share of a slot after the sampling instant


class CheckError(Exception):
    """The record can't give an HD3, so no figure is printed."""


def harmonic_bin(cycles, samples, order):
    """The DFT bin that harmonic order of a tone with cycles per record folds into."""
    folded = (order * cycles) % samples
    return min(folded, samples - folded)


def hd3(held, cycles):
    """HD3 in dBc of a coherent record of held samples."""
    held = np.asarray(held, dtype=float)
    samples = len(held)
    bins = [harmonic_bin(cycles, samples, order) for order in (1, 2, 3)]
    if np.gcd(cycles, samples) != 1 or 0 in bins or len(set(bins)) < 3:
        raise CheckError(f"{cycles} cycles in {samples} samples put the harmonics on shared bins")
    spectrum = np.abs(np.fft.rfft(held - held.mean()))
    return 20 * np.log10(spectrum[bins[2]] / spectrum[bins[0]])


def held_record(waves, channel, vdd, start, samples, skip=0):
    """Held samples of a channel after start, less the first skip: op - on late in the hold slot."""
    time = waves["time"]
    clock_edges = rawfile.crossings(time, rawfile.signal(waves, "clk2g"), vdd / 2)
    slot = float(np.median(np.diff(clock_edges)))
    instants = rawfile.crossings(time, rawfile.signal(waves, f"trk{channel}"), vdd / 2, rising=False)
    instants = instants[instants > start][skip:]
    if len(instants) < samples or instants[samples - 1] + HOLD_SHARE * slot > time[-1]:
        raise CheckError(f"{len(instants)} sampling edges after {start * 1e9:.1f} ns, where {samples} are needed")
    picks = instants[:samples] + HOLD_SHARE * slot
    difference = rawfile.signal(waves, f"op{channel}") - rawfile.signal(waves, f"on{channel}")
    return rawfile.at(time, difference, picks)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="th_hd3.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--channel", type=int, default=0)
    parser.add_argument("--cycles", type=int, required=True, help="tone cycles in the record")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--after", default="ready", help="signal whose last rise starts the record")
    parser.add_argument("--skip", type=int, default=0, help="sampling edges after that rise left out")
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = rawfile.supply(arguments.vdd)
    path = rawfile.run_file(arguments.raw)
    try:
        waves = rawfile.read(path)
        start = rawfile.last_rise(waves, arguments.after, vdd / 2)
        held = held_record(waves, arguments.channel, vdd, start, arguments.samples, arguments.skip)
        value = hd3(held, arguments.cycles)
    except (rawfile.RawError, CheckError) as error:
        print(f"hd3_check: {error}", file=sys.stderr)
        return 1
    print(f"held_peak_mv = {np.ptp(held) / 2 * 1e3:.2f}")
    print(f"hd3_dbc = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
