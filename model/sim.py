from dataclasses import dataclass

import numpy as np

from model.link import BLOCK_WORDS, Bank
from model.loop import P_WRAP, Logic

SYNC_WORDS = 2               # wake goes through two flops on clk_word
HALF_ORDER = np.array([0, 1, 1, 2, 2, 3])   # history entry of each half of three words
RECORD = 8                   # P, I, state, done, preset, phase, count, vote


def wake_sync(wake):
    """The logic sees wake two words late."""
    wake = np.asarray(wake, dtype=bool)
    return np.concatenate((np.zeros(SYNC_WORDS, dtype=bool), wake[:-SYNC_WORDS])).tolist()


class Lane:
    """One closed loop: a link and the logic twin, with the code pipeline between them.

    The early half of word m is sampled at the code register after posedge m - 3, the late half
    at the one after posedge m - 2. history[i] is that code after posedge i - 3, unwrapped
    (the register's 7 bits plus a whole number of 128-code turns).
    """

    def __init__(self, link, wake, logic=None, name=""):
        self.link = link
        self.logic = logic if logic is not None else Logic()
        self.wake = wake_sync(wake)
        self.name = name
        self.unwrapped = self.logic.P
        self.history = [self.unwrapped >> 8] * 4
        self.length = len(self.wake)
        self.samples = []
        self.records = []
        self.stopped = False

    def step(self, word, samples):
        logic = self.logic
        logic.step(samples, self.wake[word])
        P = logic.P
        self.unwrapped += ((P - self.unwrapped + P_WRAP // 2) & (P_WRAP - 1)) - P_WRAP // 2
        self.history.append(self.unwrapped >> 8)
        self.samples.append(samples)
        self.records.extend((P, logic.I, logic.state, logic.done, logic.preset, logic.phase, logic.count,
                             logic.vote))

    @property
    def words(self):
        return len(self.samples)

    def rows(self, first=0, last=None):
        """Records of words first .. last - 1, one row of RECORD fields a word."""
        last = self.words if last is None else last
        return np.array(self.records[RECORD * first:RECORD * last], dtype=np.int64).reshape(-1, RECORD)

    def trace(self):
        return Trace.of(self)


@dataclass
class Trace:
    """Per word n: the logic's registers after posedge n + 1, and the unwrapped PI 0 codes of word n's halves."""

    P: np.ndarray
    integral: np.ndarray
    state: np.ndarray
    done: np.ndarray
    preset: np.ndarray
    phase: np.ndarray
    count: np.ndarray
    vote: np.ndarray
    samples: np.ndarray
    early_units: np.ndarray
    late_units: np.ndarray
    wake: np.ndarray

    @classmethod
    def of(cls, lane):
        words = lane.words
        columns = lane.rows().T
        history = np.array(lane.history, dtype=np.int64)
        return cls(*columns, np.array(lane.samples, dtype=np.int64), history[:words], history[1:words + 1],
                   np.array(lane.wake[:words], dtype=bool))

    @property
    def words(self):
        return self.P.size

    @property
    def c(self):
        return self.P >> 8


def run(lanes, segment=None, stop=None):
    """Runs every lane from word 0 to the end of its wake schedule and returns their traces.

    The logic sees word n only after word n is sampled, and word n needs codes up to posedge
    n - 2, so three words at a time are sampled before the logic steps through them. Lane
    lengths and the segment must be whole numbers of these blocks. With a segment,
    stop(lane, first, last) is asked after each segment of words first .. last - 1, and a lane
    for which it is True drops out.
    """
    lanes = list(lanes)
    words = max(lane.length for lane in lanes)
    segment = segment or words
    if segment % BLOCK_WORDS or any(lane.length % BLOCK_WORDS for lane in lanes):
        raise ValueError(f"lane lengths and the segment must be whole numbers of {BLOCK_WORDS}-word blocks")
    bank = Bank([lane.link for lane in lanes])
    first = 0
    while first < words:
        last = min(words, first + segment)
        for start in range(first, last, BLOCK_WORDS):
            active = [number for number, lane in enumerate(lanes) if not lane.stopped and start < lane.length]
            if not active:
                break
            units = np.array([lanes[number].history[start:start + BLOCK_WORDS + 1] for number in active])
            blocks = bank.words(start, active, units[:, HALF_ORDER]).tolist()
            for number, block in zip(active, blocks):
                lane = lanes[number]
                for offset, samples in enumerate(block):
                    lane.step(start + offset, samples)
        if stop is not None:
            for number, lane in enumerate(lanes):
                if not lane.stopped and first < lane.length and stop(lane, first, min(last, lane.length)):
                    lane.stopped = True
        if all(lane.stopped or lane.length <= last for lane in lanes):
            break
        first = last
    return [lane.trace() for lane in lanes]
