from dataclasses import dataclass

import numpy as np

MAX_BITS = 9
ALIGN_SEARCH = 3             # bits either side of the alignment from timing


@dataclass
class Selected:
    """The bits the selector gave, earliest first, with the word and sample each was taken from."""

    bits: np.ndarray
    word: np.ndarray
    position: np.ndarray      # sample of its word, -1 being the last word's sample 31
    first_bit: np.ndarray     # per word, index in bits of its first bit
    count: np.ndarray         # per word


def selected_bits(samples, phase, count, first_word=0, previous=0):
    """Bits of words first_word.. given their samples, selected phase and count.

    Bit j of a word of `count` bits is sample 4(j + 8 - count) + phase, so a 9-bit word starts
    with the last word's sample 31 and a 7-bit word skips sample 0. previous is the sample word
    before the first.
    """
    samples = np.asarray(samples, dtype=np.int64)
    phase = np.asarray(phase, dtype=np.int64)
    count = np.asarray(count, dtype=np.int64)
    if np.any((count != 0) & ((count < 7) | (count > MAX_BITS))):
        raise ValueError("a word carries 0, 7, 8 or 9 bits")
    j = np.arange(MAX_BITS)[None, :]
    position = 4 * (j + 8 - count[:, None]) + phase[:, None]
    taken = j < count[:, None]
    earlier = np.concatenate(([previous], samples[:-1]))
    source = np.where(position < 0, earlier[:, None], samples[:, None])
    values = (source >> np.where(position < 0, position + 32, position)) & 1
    word = np.broadcast_to(np.arange(samples.size)[:, None] + first_word, position.shape)
    first_bit = np.concatenate(([0], np.cumsum(count)[:-1]))
    return Selected(values[taken].astype(np.uint8), word[taken], position[taken], first_bit, count)


def align(bits, sent_estimate, sent, tail=None):
    """Offset `lag` such that bit k is sent bit k + lag, found once for the whole run.

    The timing of each bit gives its sent index roughly (sent_estimate, -1 where it fell on no
    data). The most common offset over the tail is refined by the best match within a few bits.
    """
    bits = np.asarray(bits)
    sent_estimate = np.asarray(sent_estimate)
    index = np.arange(bits.size)
    chosen = slice(None) if tail is None else slice(max(0, bits.size - tail), None)
    usable = sent_estimate[chosen] >= 0
    if not np.any(usable):
        raise ValueError("no selected bit fell on sent data")
    offsets = (sent_estimate[chosen] - index[chosen])[usable]
    values, counts = np.unique(offsets, return_counts=True)
    rough = int(values[np.argmax(counts)])
    best, best_matches = rough, -1
    for lag in range(rough - ALIGN_SEARCH, rough + ALIGN_SEARCH + 1):
        target = index[chosen][usable] + lag
        inside = (target >= 0) & (target < sent.size)
        matches = np.count_nonzero(bits[chosen][usable][inside] == sent[target[inside]])
        if matches > best_matches:
            best, best_matches = lag, matches
    return best


def bit_errors(bits, lag, sent, first, last, early_is_error=True):
    """Per bit: 1 for an error, 0 for a match, -1 where its sent index lies outside first .. last - 1.

    A bit that maps before the first sent bit (sent index below 0) was given while nothing was
    sent, and counts as an error unless early_is_error is False.
    """
    target = np.arange(bits.size) + lag
    result = np.full(bits.size, -1, dtype=np.int8)
    checked = (target >= first) & (target < last)
    result[checked] = bits[checked] != sent[target[checked]]
    if early_is_error:
        result[target < 0] = 1
    return result


def first_good_word(word_errors, word_first_bit):
    """Sent index (UI from the first bit after wake) of the first word after which every word is error-free.

    word_errors is 1 for a word with an error, 0 for a clean word and -1 for a word that was not
    checked (no bits, or past the end of the run); word_first_bit is the sent index of each
    word's first bit. Returns None when the last checked word has an error.
    """
    word_errors = np.asarray(word_errors)
    checked = np.flatnonzero(word_errors >= 0)
    if checked.size == 0:
        raise ValueError("no word was checked")
    bad = checked[word_errors[checked] == 1]
    if bad.size == 0:
        return int(word_first_bit[checked[0]])
    after = checked[checked > bad[-1]]
    if after.size == 0:
        return None
    return int(word_first_bit[after[0]])


def worst(values):
    """The largest value, with None (never good) above every number."""
    values = list(values)
    if not values:
        raise ValueError("nothing to take the worst of")
    if any(value is None for value in values):
        return None
    return max(values)
