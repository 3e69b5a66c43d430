from dataclasses import dataclass

import numpy as np

CODES = 128                  # one 4 GHz cycle, 2 UI
QUADRANT = 32
QUADRANTS = 4
PI_COUNT = 4
PI_SPREAD = 16               # PI k holds c + 16k
SAMPLES = 32                 # a word


@dataclass
class PiTable:
    """Code to phase of one quadrant, applied to each PI at its own code.

    phase[w] is the delay of code w of a quadrant after code 0 and complement[w] the error of
    the complement output against 1 UI after the true one, both in seconds.
    """

    ui: float
    phase: np.ndarray
    complement: np.ndarray
    name: str = "measured"

    def __post_init__(self):
        self.phase = np.asarray(self.phase, dtype=float)
        self.complement = np.asarray(self.complement, dtype=float)
        if self.phase.shape != (QUADRANT + 1,) or self.complement.shape != (QUADRANT + 1,):
            raise ValueError(f"a quadrant table holds {QUADRANT + 1} phases and complements")
        if not (np.all(np.isfinite(self.phase)) and np.all(np.isfinite(self.complement))):
            raise ValueError("PI table holds NaN or infinite values")

    # PHASE OF ONE PI
    def error(self, code):
        """Phase of a code less its ideal code/64 UI, in seconds (repeats every quadrant)."""
        weight = np.asarray(code) % QUADRANT
        return self.phase[weight] - weight / 64 * self.ui

    def complement_error(self, code):
        return self.complement[np.asarray(code) % QUADRANT]

    # PHASE OF PI k
    def error_of(self, pi, code):
        """Error of PI `pi`'s true output at a code, in seconds. Every PI shares this table."""
        return self.error(code)

    def complement_error_of(self, pi, code):
        return self.complement_error(code)

    def inl(self):
        """INL of codes 0..127 in UI: the error with its mean removed."""
        error = self.error(np.arange(CODES)) / self.ui
        return error - error.mean()

    # SAMPLE INSTANTS OF A WORD
    def sample_offsets(self, code):
        """Error of each of the 32 sample instants of a word at PI 0 code c, in seconds.

        Sample i comes from PI i mod 4 at code (c + 16k) mod 128 and is taken by its complement
        output when i mod 8 < 4 (sampler (i + 4) mod 8 is one of samplers 4 to 7).
        """
        sample = np.arange(SAMPLES)
        pi = sample % PI_COUNT
        pi_code = (code + PI_SPREAD * pi) % CODES
        from_complement = sample % 8 < 4
        return self.error_of(pi, pi_code) + from_complement * self.complement_error_of(pi, pi_code)

    def spacing(self):
        """Spacing of adjacent samples, in UI, for every code c and sample pair (i, i + 1) over 2 UI."""
        rows = []
        for code in range(CODES):
            # Sample 8 is sample 0 again, one 4 GHz cycle (2 UI) later.
            instants = np.arange(9) / 4 + self.sample_offsets(code)[np.arange(9) % 8] / self.ui
            rows.append(np.diff(instants))
        return np.array(rows)

    def spacing_error(self):
        """Worst adjacent-phase spacing error over all codes, in UI."""
        return float(np.max(np.abs(self.spacing() - 0.25)))

    def worst_inl(self):
        return float(np.max(np.abs(self.inl())))


class DrawnTable(PiTable):
    """The corner's quadrant table with each output of each PI moved by its own offset in each quadrant.

    out_offset[k, q] moves PI k's true output at every code of quadrant q, and outb_offset[k, q]
    its complement, both in seconds. error() and complement_error() without a PI are PI 0's.
    """

    def __init__(self, quadrant, out_offset, outb_offset, name="drawn"):
        super().__init__(quadrant.ui, quadrant.phase, quadrant.complement, name)
        self.quadrant = quadrant
        self.out_offset = np.asarray(out_offset, dtype=float)
        self.outb_offset = np.asarray(outb_offset, dtype=float)
        for offset in (self.out_offset, self.outb_offset):
            if offset.shape != (PI_COUNT, QUADRANTS):
                raise ValueError(f"a drawn table holds one offset a PI and quadrant, {PI_COUNT} by {QUADRANTS}")
            if not np.all(np.isfinite(offset)):
                raise ValueError("drawn offsets hold NaN or infinite values")

    def error_of(self, pi, code):
        code = np.asarray(code) % CODES
        return self.quadrant.error(code) + self.out_offset[np.asarray(pi), code // QUADRANT]

    def complement_error_of(self, pi, code):
        code = np.asarray(code) % CODES
        quadrant = code // QUADRANT
        pi = np.asarray(pi)
        return (self.quadrant.complement_error(code) + self.outb_offset[pi, quadrant]
                - self.out_offset[pi, quadrant])

    def error(self, code):
        return self.error_of(0, code)

    def complement_error(self, code):
        return self.complement_error_of(0, code)


def wrapped(time, ui):
    """A time modulo one turn (2 UI), into -1 .. +1 UI."""
    return (np.asarray(time) + ui) % (2 * ui) - ui


def window_codes(codes):
    """Code of PI k in window w, one row a window, given PI 0's code in each window.

    Every PI must meet every quadrant in exactly one window.
    """
    codes = np.asarray(codes)
    if codes.shape != (QUADRANTS,) or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError(f"{QUADRANTS} whole codes are needed, one a window, got {codes.tolist()}")
    if np.any((codes < 0) | (codes >= CODES)):
        raise ValueError(f"codes run from 0 to {CODES - 1}, got {codes.tolist()}")
    pi_codes = (codes[:, None] + PI_SPREAD * np.arange(PI_COUNT)[None, :]) % CODES
    for pi in range(PI_COUNT):
        quadrants = sorted((pi_codes[:, pi] // QUADRANT).tolist())
        if quadrants != list(range(QUADRANTS)):
            raise ValueError(f"codes {codes.tolist()} put PI {pi} in quadrants {quadrants}, "
                             f"not once in each of 0 to {QUADRANTS - 1}")
    return pi_codes


def output_offsets(quadrant, codes, edges):
    """Offset in seconds of each output (ph0 to ph7) in each window from where the quadrant table puts it.

    edges[w][j] is the rising edge of ph j in window w against any fixed reference, modulo 2 UI.
    Ph k is PI k's true output and ph k + 4 its complement, ideally 1 UI later. The common part
    of the offsets is removed, because the reference is arbitrary.
    """
    ui = quadrant.ui
    pi_codes = window_codes(codes)
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (QUADRANTS, 2 * PI_COUNT):
        raise ValueError(f"edges must be {QUADRANTS} windows of {2 * PI_COUNT} phases, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("edges hold NaN or infinite values")

    # AGAINST THE QUADRANT TABLE
    code = np.concatenate((pi_codes, pi_codes), axis=1)
    complement = np.arange(2 * PI_COUNT) >= PI_COUNT
    expected = (code / 64 * ui + quadrant.error(code)
                + complement * (ui + quadrant.complement_error(code)))
    offset = wrapped(edges - expected, ui)

    # The common part is taken as a circular mean first, so that offsets gathered about the
    # +-1 UI wrap are not split into two groups a turn apart.
    centre = np.angle(np.exp(1j * np.pi * offset / ui).mean()) * ui / np.pi
    offset = wrapped(offset - centre, ui)
    return offset - offset.mean()


def drawn(quadrant, codes, edges, name="drawn"):
    """Table of one drawn chip from its measured edges in the code windows."""
    pi_codes = window_codes(codes)
    offset = output_offsets(quadrant, codes, edges)
    out_offset = np.zeros((PI_COUNT, QUADRANTS))
    outb_offset = np.zeros((PI_COUNT, QUADRANTS))
    for window in range(QUADRANTS):
        for pi in range(PI_COUNT):
            quadrant_index = pi_codes[window, pi] // QUADRANT
            out_offset[pi, quadrant_index] = offset[window, pi]
            outb_offset[pi, quadrant_index] = offset[window, pi + PI_COUNT]
    return DrawnTable(quadrant, out_offset, outb_offset, name=name)


def from_params(params):
    figures = params.pi
    complement = figures.complement if figures.complement is not None else np.zeros(QUADRANT + 1)
    return PiTable(params.ui, figures.phase, complement, name=f"measured at {params.corner}")


def ideal(ui):
    weight = np.arange(QUADRANT + 1)
    return PiTable(ui, weight / 64 * ui, np.zeros(QUADRANT + 1), name="ideal")


def alternating(ui, amplitude_ui=0.04):
    """Made-up table whose adjacent phases sit 0.17 and 0.33 UI apart (R5).

    INL(code) = 0.04 UI cos(2 pi code / 32): PIs 16 codes apart then differ by 0.08 UI, with
    the sign alternating from one pair to the next.
    """
    weight = np.arange(QUADRANT + 1)
    phase = weight / 64 * ui + amplitude_ui * ui * (np.cos(2 * np.pi * weight / QUADRANT) - 1)
    return PiTable(ui, phase, np.zeros(QUADRANT + 1), name="made-up alternating 0.17/0.33 UI")
