import numpy as np

# Feedback taps (a, b) of x^a + x^b + 1, so that b[n] = b[n-a] XOR b[n-b]
POLYNOMIALS = {
    7: (7, 6),  # ITU-T O.150 PRBS7
    9: (9, 5),
    11: (11, 9),
}


def _taps(order):
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order}, only {sorted(POLYNOMIALS)}")
    return POLYNOMIALS[order]


def period(order):
    _taps(order)
    return 2**order - 1


class Lfsr:
    """Fibonacci register whose bit k holds the output of k + 1 steps ago."""

    def __init__(self, order, state):
        self.order = order
        self.taps = _taps(order)
        if not 0 < state < 2**order:
            raise ValueError(f"PRBS{order} state must be in 1..{2**order - 1}, got {state}")
        self.state = state

    def step(self):
        a, b = self.taps
        bit = ((self.state >> (a - 1)) ^ (self.state >> (b - 1))) & 1
        self.state = ((self.state << 1) | bit) & (2**self.order - 1)
        return bit


def state_from_bits(bits):
    """Register state after the given bits were shifted in, earliest first."""
    state = 0
    for bit in bits:
        state = (state << 1) | int(bit)
    return state


def prbs(order, count, seed):
    """count bits of PRBS`order`, starting from register state `seed`."""
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")
    register = Lfsr(order, seed)
    return np.array([register.step() for _ in range(count)], dtype=np.uint8)


def _as_bits(received):
    bits = np.asarray(received)
    if bits.ndim != 1:
        raise ValueError(f"bits must be a flat sequence, got shape {bits.shape}")
    if bits.size and not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.uint8)


def check(received, order=7):
    """Self-synchronised check over one period: returns (errors, bits compared).

    The register is loaded once from the first `order` received bits and then runs
    free, so a received error is counted once and never enters the prediction.
    """
    bits = _as_bits(received)
    compared = period(order)
    needed = order + compared
    if bits.size < needed:
        raise ValueError(f"PRBS{order} check needs {needed} bits, got {bits.size}")

    seed = state_from_bits(bits[:order])
    if seed == 0:
        raise ValueError(f"first {order} bits are all zero, which PRBS{order} never sends")
    register = Lfsr(order, seed)
    predicted = np.array([register.step() for _ in range(compared)], dtype=np.uint8)
    errors = int(np.count_nonzero(predicted != bits[order:needed]))
    return errors, compared
