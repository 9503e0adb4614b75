"""Waveforms of an ideal macro with known answers, written as ngspice raw files."""

import math
from pathlib import Path

import numpy as np

SLOT = 500e-12
EDGE = 20e-12
VDD = 1.2


def write_raw(path, waves, binary=True):
    """An ngspice raw file of real vectors; the first one is the scale."""
    names = list(waves)
    points = len(waves[names[0]])
    header = [
        "Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
        f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:",
        *(f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)),
    ]
    table = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + ("\nBinary:\n" if binary else "\nValues:\n")).encode())
        if binary:
            handle.write(table.tobytes())
        else:
            for index, row in enumerate(table):
                handle.write((f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n").encode())
    return Path(path)


def square(time, rises, falls):
    """A logic line from its rising and falling instants, with linear edges."""
    events = sorted([(instant, 1) for instant in rises] + [(instant, 0) for instant in falls])
    knots, values, level = [time[0]], [0.0], 0
    for instant, new in events:
        if new != level:
            knots += [instant - EDGE / 2, instant + EDGE / 2]
            values += [level, new]
            level = new
    knots.append(time[-1])
    values.append(level)
    return np.interp(time, knots, values) * VDD


class Macro:
    """An ideal four-channel macro: clk2g, ring, trk, held nodes, decisions and dclk."""

    def __init__(self, frequency, amplitude, slots=1100, gain=0.95, delay=20e-12, trk_delay=35e-12,
                 decide=150e-12, dclk_delay=40e-12, ready_slot=40, invert=False, dclk_slot=2, step=2e-12,
                 skews=None):
        self.frequency, self.amplitude, self.gain, self.delay = frequency, amplitude, gain, delay
        self.time = np.arange(0, slots * SLOT, step)
        edges = 100e-12 + SLOT * np.arange(slots)
        self.edges = edges
        self.waves = {"time": self.time}
        self.waves["v(clk2g)"] = square(self.time, edges, edges + SLOT / 2)
        self.sign = -1 if invert else 1

        held = {channel: np.zeros_like(self.time) for channel in range(4)}
        decisions = {channel: ([], []) for channel in range(4)}
        self.samples = {channel: [] for channel in range(4)}
        trk = {channel: ([], []) for channel in range(4)}
        skews = skews or {}
        for slot in range(1, slots - 1):
            channel = slot % 4
            late = trk_delay + skews.get(channel, 0.0)
            # tracking in the second half of slot, sampled at the edge that ends it
            trk[channel][0].append(edges[slot] + SLOT / 2 + late)
            trk[channel][1].append(edges[slot + 1] + late)
            instant = edges[slot + 1] + late
            value = self.sign * self.input(instant + delay)
            self.samples[channel].append((instant, value))
            after = self.time >= instant
            held[channel] = np.where(after, gain * value, held[channel])
            if slot + 2 < slots:
                change = edges[slot + 2] + decide
                (decisions[channel][0] if value > 0 else decisions[channel][1]).append(change)

        for channel in range(4):
            self.waves[f"v(trk{channel})"] = square(self.time, *trk[channel])
            self.waves[f"v(hp{channel})"] = 0.2 + held[channel] / 2
            self.waves[f"v(hn{channel})"] = 0.2 - held[channel] / 2
            ups, downs = decisions[channel]
            self.waves[f"v(dout{channel})"] = self.levels(ups, downs)

        dclk_rises = [edges[slot] + dclk_delay for slot in range(slots) if slot % 4 == dclk_slot]
        dclk_falls = [edges[slot] + dclk_delay for slot in range(slots) if slot % 4 == (dclk_slot + 2) % 4]
        self.waves["v(dclk)"] = square(self.time, dclk_rises, dclk_falls)
        self.waves["v(ready)"] = square(self.time, [edges[ready_slot] + 60e-12], [])

    def input(self, instant):
        return self.amplitude * math.sin(2 * math.pi * self.frequency * instant)

    def levels(self, ups, downs):
        """A dout line that goes to 1 at ups and to 0 at downs, holding in between."""
        return square(self.time, ups, downs)

    def expected_judged(self, level, start):
        """Decisions whose input lies at least level from zero, as the checker should count them."""
        count = 0
        words = [edge + 40e-12 for slot, edge in enumerate(self.edges)
                 if slot % 4 == 2 and start < edge + 40e-12 < self.time[-1] - 50e-12]
        for capture in words:
            edge = int(round((capture - 40e-12 - self.edges[0]) / SLOT))
            for channel in range(4):
                instant = self.edges[edge - (5 - channel)] + 35e-12
                count += abs(self.input(instant + self.delay)) >= level
        return count


class Storage:
    """Channel 0 of the cmp_memory bench with an offset storage that each auto-zero pulse moves a share
    step of the way toward share times the sample just decided. The stored value, at the input,
    starts at start and subtracts from every later sample; the latch inputs carry gain times the
    result, plus kept times the sign of the decision before (a memory outside the storage). wake[k]
    adds to the k-th probe cycle after ready alone."""

    cycle = 4 * SLOT

    def __init__(self, step=1 / 3, share=0.0, start=0.0, kept=0.0, wake=(0.0, 0.0), gain=3.0,
                 alternating=24, held=22, swing=18e-3, probe=0.5e-3, ready=3e-9, time_step=2e-12):
        pattern = [probe + swing, probe, probe - swing, probe]
        self.values = np.array([pattern[cycle % 4] for cycle in range(alternating)] + [probe + swing] * held)
        self.stored = np.zeros(len(self.values))
        latch = np.zeros(len(self.values))
        stored, previous, probes = start, 1, 0
        for cycle, value in enumerate(self.values):
            self.stored[cycle] = stored
            error = -stored + kept * previous
            if value == probe:
                if probes < len(wake):
                    error += wake[probes]
                probes += 1
            latch[cycle] = gain * (value + error)
            previous = 1 if latch[cycle] > 0 else -1
            stored += step * (share * value - stored)

        begins = ready + 100e-12 + self.cycle * np.arange(len(self.values))
        samples, decisions = begins + SLOT, begins + 2 * SLOT
        self.time = np.arange(0, begins[-1] + self.cycle, time_step)
        # the input changes while the cycle before decides, and the held sample stays until the next
        changed = np.clip(np.searchsorted(begins - SLOT, self.time, side="right") - 1, 0, None)
        sampled = np.searchsorted(samples, self.time, side="right") - 1
        holding = sampled >= 0
        sampled = np.clip(sampled, 0, None)
        held = np.where(holding, self.values[sampled], 0.0)
        inputs = np.where(holding & (self.time < decisions[sampled] + SLOT / 2), latch[sampled], 0.0)
        self.waves = {"time": self.time, "v(ready)": square(self.time, [ready], []),
                      "v(inp)": 0.2 + self.values[changed] / 2, "v(inn)": 0.2 - self.values[changed] / 2,
                      "v(hp)": 0.2 + held / 2, "v(hn)": 0.2 - held / 2,
                      "v(xp)": 0.8 + inputs / 2, "v(xn)": 0.8 - inputs / 2,
                      "v(trk0)": square(self.time, begins + SLOT / 2, samples),
                      "v(lclk0)": square(self.time, decisions, decisions + SLOT)}
