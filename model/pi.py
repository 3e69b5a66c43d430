from dataclasses import dataclass

import numpy as np

CODES = 128                  # one 4 GHz cycle, 2 UI
QUADRANT = 32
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
        return self.error(pi_code) + from_complement * self.complement_error(pi_code)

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
