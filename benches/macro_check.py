#!/usr/bin/env python3
"""Judge the macro's decisions against its input tone.

Words are captured on dclk. Every channel is judged on the nominal grid: its sampling instants are the
clk2g rising edges that end its track slots, plus one delay common to all four channels. That delay and
one gain are fitted to the held samples of all four channels, and every decision whose input at its
instant is at least the judging level must match that input's sign. Each channel's own delay is fitted
too and printed as its skew against the common one. No value is printed where the check can't be
trusted.
"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

import rawfile

CHANNELS = 4
HOLD_OFFSET = 0.5      # held sample read this share of a slot after the fall of trk
CAPTURE_WINDOW = 50e-12  # dout must be stable this long either side of dclk's rising edge
DELAY_LIMIT = 100e-12    # fitted instant must lie this close to the fall of the trk lines

# The trk lines fall about 330 ps after clk2g at tt, more than half a period of the tone, so the
# fitted phase alone can't tell a delay from an inverted input. The delay is taken on the branch
# nearest the trk lines' own lag, and an inverted input, half a period (294 ps) away, is refused.


class CheckError(Exception):
    """The run can't be judged, so no figure is printed."""


@dataclass
class Tone:
    frequency: float
    amplitude: float  # peak differential, V
    phase: float = 0.0

    def at(self, instants):
        return self.amplitude * np.sin(2 * math.pi * self.frequency * np.asarray(instants) + self.phase)


@dataclass
class Word:
    capture: float       # dclk rising edge
    bits: list           # dout0..3 as 0, 1 or None where the bit moved inside the capture window
    instants: list       # nominal sampling instant of each channel's decision


@dataclass
class Result:
    words: list = field(default_factory=list)
    gain: float = math.nan
    delay: float = math.nan
    judged: int = 0
    misses: int = 0
    decisions: int = 0
    first_capture: float = math.nan
    skews: list = field(default_factory=list)


def sampling_edges(waves, vdd):
    """Per channel, the falls of its trk line while clk2g runs and the clk2g rising edge that each one
    ends: the nominal instants.

    The trk lines fall one lag after their edge, common to all channels but for their skews. At
    3 GS/s that lag (about 330 ps) is as long as a slot, so the edge just before a fall may be the
    next slot's. The lag within a slot is therefore taken first, as the circular mean over every
    fall, and each fall is given the clk2g edge nearest to it less that lag.
    """
    time = waves["time"]
    level = vdd / 2
    clock_edges = rawfile.crossings(time, rawfile.signal(waves, "clk2g"), level)
    if len(clock_edges) < 2:
        raise CheckError("clk2g has fewer than two rising edges")
    slot = float(np.median(np.diff(clock_edges)))
    falls = [rawfile.crossings(time, rawfile.signal(waves, f"trk{channel}"), level, rising=False)
             for channel in range(CHANNELS)]
    every = np.concatenate(falls)
    every = every[every > clock_edges[0]]
    lags = every - clock_edges[np.searchsorted(clock_edges, every) - 1]
    # While clk2g runs, every fall lies within a slot of the edge before it. A fall further on
    # comes while clk2g is stopped: it ends the common-mode track of a wake whose clock has not
    # started, which needs no clock, and it samples nothing.
    angles = 2 * math.pi * lags[lags <= slot] / slot
    if len(angles) == 0:
        raise CheckError("no trk line falls while clk2g runs")
    lag = (math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles))) % (2 * math.pi)) * slot / (2 * math.pi)
    found = []
    for channel_falls in falls:
        target = channel_falls - lag
        index = np.clip(np.searchsorted(clock_edges, target), 1, len(clock_edges) - 1)
        nearer = np.where(target - clock_edges[index - 1] < clock_edges[index] - target, index - 1, index)
        edges = clock_edges[nearer]
        running = np.abs(target - edges) < slot / 4
        found.append((channel_falls[running], edges[running]))
    return found


def trk_lag(waves, vdd):
    """Median time from a clk2g rising edge to the fall of the trk line that it ends, over all channels."""
    lags = np.concatenate([falls - edges for falls, edges in sampling_edges(waves, vdd)])
    if len(lags) == 0:
        raise CheckError("no trk line falls after a clk2g edge")
    return float(np.median(lags))


def sampling_instants(waves, vdd):
    """Each channel's nominal sampling instants."""
    return [edges for _, edges in sampling_edges(waves, vdd)]


def capture_words(waves, vdd, start, stop=None):
    """The words that dclk captures between start and stop, with each bit's sampling instant.

    A word holds the last channel-3 sample taken before its dclk edge and the three samples just
    before that one, so a dclk edge in the wrong slot captures a decision that isn't the word's.
    """
    time = waves["time"]
    level = vdd / 2
    clock_edges = rawfile.crossings(time, rawfile.signal(waves, "clk2g"), level)
    slot = float(np.median(np.diff(clock_edges)))
    captures = rawfile.crossings(time, rawfile.signal(waves, "dclk"), level)
    instants = sampling_instants(waves, vdd)
    outputs = [rawfile.signal(waves, f"dout{channel}") for channel in range(CHANNELS)]
    changes = [np.concatenate([rawfile.crossings(time, out, level), rawfile.crossings(time, out, level, False)])
               for out in outputs]

    stop = time[-1] if stop is None else stop
    words = []
    for capture in captures[(captures > start) & (captures < stop)]:
        if capture + CAPTURE_WINDOW > stop:
            break
        word_instants, later = [], capture
        for channel in reversed(range(CHANNELS)):
            before = instants[channel][instants[channel] < later]
            if len(before) == 0:
                raise CheckError(f"channel {channel} has no sample before the word at {capture * 1e9:.3f} ns")
            if later != capture and not 0.5 * slot < later - before[-1] < 1.5 * slot:
                raise CheckError(f"channel {channel} did not sample one slot before channel {channel + 1} "
                                 f"in the word at {capture * 1e9:.3f} ns")
            later = before[-1]
            word_instants.insert(0, float(later))
        bits = []
        for channel in range(CHANNELS):
            moved = np.any(np.abs(changes[channel] - capture) < CAPTURE_WINDOW)
            value = rawfile.at(time, outputs[channel], [capture])[0] > level
            bits.append(None if moved else int(value))
        words.append(Word(capture, bits, word_instants))
    return words


def held_samples(waves, vdd):
    """(nominal instant, channel, held hp - hn) of every sample whose hold lies inside the run."""
    time = waves["time"]
    clock_edges = rawfile.crossings(time, rawfile.signal(waves, "clk2g"), vdd / 2)
    slot = float(np.median(np.diff(clock_edges)))
    samples = []
    for channel, (falls, edges) in enumerate(sampling_edges(waves, vdd)):
        held = rawfile.signal(waves, f"hp{channel}") - rawfile.signal(waves, f"hn{channel}")
        reads = falls + HOLD_OFFSET * slot
        keep = reads < time[-1]
        values = rawfile.at(time, held, reads[keep])
        samples += [(edge, channel, value) for edge, value in zip(edges[keep], values)]
    return samples


def fit(samples, tone):
    """Common gain and delay of the held samples against the tone, with an offset per channel."""
    if len(samples) < 8:
        raise CheckError(f"{len(samples)} held samples are too few to fit")
    instants = np.array([sample[0] for sample in samples])
    channels = np.array([sample[1] for sample in samples])
    held = np.array([sample[2] for sample in samples])
    angle = 2 * math.pi * tone.frequency * instants + tone.phase
    offsets = [(channels == channel).astype(float) for channel in range(CHANNELS) if np.any(channels == channel)]
    solution, *_ = np.linalg.lstsq(np.column_stack([np.sin(angle), np.cos(angle)] + offsets), held, rcond=None)
    in_phase, quadrature = solution[:2]
    gain = math.hypot(in_phase, quadrature) / tone.amplitude
    # the phase is taken within half a period, so an inverted signal shows as a delay of half a period
    delay = math.atan2(quadrature, in_phase) / (2 * math.pi * tone.frequency)
    return gain, delay


def skews(samples, tone, delay):
    """Each channel's own fitted delay less the common one, in channel order."""
    found = []
    for channel in range(CHANNELS):
        own = [sample for sample in samples if sample[1] == channel]
        _, channel_delay = fit(own, tone)
        period = 1 / tone.frequency
        found.append((channel_delay - delay + period / 2) % period - period / 2)
    return found


def worst_skew(values):
    """The skew farthest from zero, with its sign; on a tie, the later channel's."""
    if not values:
        raise CheckError("no channel skew to rank")
    return max(reversed(values), key=abs)


def judge(words, tone, gain, delay, level):
    """(judged, misses, decisions) of the words, at the fitted delay."""
    judged = misses = decisions = 0
    for word in words:
        for bit, instant in zip(word.bits, word.instants):
            decisions += 1
            value = float(tone.at(instant + delay))
            if abs(value) < level:
                continue
            judged += 1
            if bit is None or bit != int(value > 0):
                misses += 1
    return judged, misses, decisions


def check_fit(gain, delay, lag, tone):
    """The fitted delay on the branch nearest the trk lines' lag; a fit that can't belong to a working
    sampler is refused."""
    if not 0.3 < gain < 1.5:
        raise CheckError(f"held samples have a gain of {gain:.3f} to the input")
    period = 1 / tone.frequency
    delay += period * round((lag - delay) / period)
    if abs(delay - lag) > DELAY_LIMIT:
        raise CheckError(f"held samples lie {(delay - lag) * 1e12:.0f} ps from the fall of the trk lines")
    return delay


def check(waves, tone, vdd, level, start=None):
    """Capture, fit and judge the words after ready (or after start)."""
    if start is None:
        start = rawfile.last_rise(waves, "ready", vdd / 2)
    result = Result()
    result.words = capture_words(waves, vdd, start)
    samples = [sample for sample in held_samples(waves, vdd) if sample[0] > start - 20e-9]
    result.gain, delay = fit(samples, tone)
    result.delay = check_fit(result.gain, delay, trk_lag(waves, vdd), tone)
    result.skews = skews(samples, tone, result.delay)
    result.judged, result.misses, result.decisions = judge(result.words, tone, result.gain, result.delay, level)
    if result.words:
        result.first_capture = result.words[0].capture
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--raw", default="macro.raw", help="raw file, relative to $SIGNOFF_DIR")
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="peak differential, V")
    parser.add_argument("--level", type=float, default=4.5e-3, help="judging level, V")
    parser.add_argument("--min-judged", type=int, default=400)
    parser.add_argument("--min-decisions", type=int, default=512)
    parser.add_argument("--vdd", type=float, default=None)
    arguments = parser.parse_args(argv)

    vdd = rawfile.supply(arguments.vdd)
    path = rawfile.run_file(arguments.raw)
    try:
        waves = rawfile.read(path)
        result = check(waves, Tone(arguments.frequency, arguments.amplitude), vdd, arguments.level)
    except (rawfile.RawError, CheckError) as error:
        print(f"macro_check: {error}", file=sys.stderr)
        return 1

    print(f"decisions = {result.decisions}")
    print(f"fit_gain = {result.gain:.4f}")
    print(f"fit_delay_ps = {result.delay * 1e12:.2f}")
    for channel, skew in enumerate(result.skews):
        print(f"skew{channel}_ps = {skew * 1e12:.3f}")
    print(f"skew_ps = {abs(worst_skew(result.skews)) * 1e12:.3f}")
    if result.decisions < arguments.min_decisions:
        print(f"macro_check: {result.decisions} decisions after ready, fewer than {arguments.min_decisions}", file=sys.stderr)
        return 1
    print(f"judged = {result.judged}")
    if result.judged < arguments.min_judged:
        print(f"macro_check: {result.judged} judged, fewer than {arguments.min_judged}", file=sys.stderr)
        return 1
    print(f"misses = {result.misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
