from dataclasses import dataclass

import numpy as np

from measure.lane_sources import LANES
from measure.prbs import period, prbs

JITTER_STREAM = 1
NOISE_STREAM = 2
WAKE_STREAM = 3
JITTER_BLOCK = 4096          # edges a draw


def stream(seed, kind, block):
    """Generator of one block of one kind of random number, whatever else is drawn."""
    return np.random.default_rng(np.random.SeedSequence([seed, kind, block]))


def normal_blocks(seed, kind, first, count, block_size):
    """Standard normal draws first .. first + count - 1 of a stream kept in blocks."""
    if count <= 0:
        return np.zeros(0)
    blocks = range(first // block_size, (first + count - 1) // block_size + 1)
    draws = np.concatenate([stream(seed, kind, block).standard_normal(block_size) for block in blocks])
    offset = first - blocks[0] * block_size
    return draws[offset:offset + count]


@dataclass
class Transmitter:
    """The victim's far-end transmitter: PRBS7 from 0x7F, slot n from edge n to edge n + 1.

    Positive ppm is a faster transmitter. Each edge moves by its own Gaussian draw (rj_ui rms)
    and by the sinusoidal jitter at its nominal instant. The line is at zero differential
    outside the bursts, and each burst carries on the pattern where the last one stopped.
    """

    ui: float
    slots: int
    start: float                  # s, leading edge of slot 0
    ppm: float = 0.0
    rj_ui: float = 0.018
    sj_uipp: float = 0.0
    sj_hz: float = 100e6
    sj_phase: float = 0.0         # rad
    seed: int = 1
    bursts: tuple = ()            # (first slot, slots) of each burst; empty: one burst of every slot
    order: int = 7
    pattern_seed: int = 0x7F

    def __post_init__(self):
        self.period = self.ui / (1 + self.ppm * 1e-6)
        if not self.bursts:
            self.bursts = ((0, self.slots),)
        self.bursts = tuple((int(first), int(length)) for first, length in self.bursts)
        for first, length in self.bursts:
            if first < 0 or length <= 0 or first + length > self.slots:
                raise ValueError(f"burst {first}+{length} lies outside the {self.slots} slots")

        # SENT BITS
        self.sent_index = np.full(self.slots, -1, dtype=np.int64)
        sent = 0
        for first, length in self.bursts:
            self.sent_index[first:first + length] = np.arange(sent, sent + length)
            sent += length
        self.sent = np.resize(prbs(self.order, period(self.order), self.pattern_seed), sent)
        self.levels = np.where(self.sent_index >= 0, 2.0 * self.sent[self.sent_index] - 1.0, 0.0)

        # EDGE INSTANTS
        nominal = self.nominal_edges(np.arange(self.slots + 1))
        self.edges = nominal + self.rj_ui * self.ui * normal_blocks(self.seed, JITTER_STREAM, 0,
                                                                    self.slots + 1, JITTER_BLOCK)
        if np.any(np.diff(self.edges) <= 0):
            raise ValueError("edges cross: the jitter is larger than a UI")

    def sinusoidal(self, time):
        return 0.5 * self.sj_uipp * self.ui * np.sin(2 * np.pi * self.sj_hz * (time - self.start) + self.sj_phase)

    def nominal_edges(self, slot):
        """Edge instants with the frequency offset and sinusoidal jitter but no random jitter."""
        time = self.start + np.asarray(slot) * self.period
        return time + self.sinusoidal(time)

    def slot_at(self, time, centre):
        """Slot whose eye centre lies nearest each instant, and the instant's distance from it in UI.

        centre is the delay from a slot's leading edge at the transmitter to its eye centre at the
        sampler inputs.
        """
        time = np.asarray(time, dtype=float)
        slot = np.rint((time - self.start - centre) / self.period).astype(np.int64)
        for _ in range(2):
            slot = slot + np.rint((time - self.nominal_edges(slot) - centre) / self.period).astype(np.int64)
        return slot, (time - self.nominal_edges(slot) - centre) / self.ui

    def sent_at(self, slot):
        slot = np.asarray(slot)
        inside = (slot >= 0) & (slot < self.slots)
        index = np.full(slot.shape, -1, dtype=np.int64)
        index[inside] = self.sent_index[slot[inside]]
        return index


@dataclass
class Neighbour:
    """A neighbour pair sending its own PRBS from the lane's bench settings, with no jitter."""

    name: str
    order: int
    seed: int
    start: float                  # s, leading edge of its bit 0
    period: float                 # s

    def __post_init__(self):
        self.pattern = 2.0 * prbs(self.order, period(self.order), self.seed) - 1.0

    def levels(self, first, last):
        """Edges first .. last (instants) and the level after each; the pattern repeats both ways."""
        slot = np.arange(first, last + 1)
        return self.start + slot * self.period, self.pattern[slot % self.pattern.size]


def lane_neighbours(ui, reference):
    """Both neighbours with the lane's patterns and seeds, sent at the receiver's reference rate,
    starting as far after `reference` as the lane's sources start after its victim."""
    starts = {name: start for name, _, _, start, _ in LANES}
    return [Neighbour(name, order, seed, reference + start - starts["v"], ui)
            for name, order, seed, start, _ in LANES if name != "v"]
