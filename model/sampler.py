from dataclasses import dataclass, field

import numpy as np

SAMPLERS = 8
TRIM_CODES = 128
NO_TRIM = 64
APERTURE_10_90 = 2 * 1.2815515655446004   # 10-90% width of a Gaussian's integral, in sigmas


@dataclass
class Samplers:
    """The eight samplers: trip points with trim, sampling delay, aperture and noise."""

    offset: float                   # V, trip point at trim 64 without mismatch
    sampling_delay: float           # s, sampling instant after the clock's 50% crossing
    aperture: float                 # s, 10-90% width of the sampling window
    noise: float                    # V rms, input referred
    trim_step: float | None         # V a code, positive: a higher code raises the trip point
    mismatch: np.ndarray = field(default_factory=lambda: np.zeros(SAMPLERS))   # V, sampler j's own offset

    def __post_init__(self):
        self.mismatch = np.asarray(self.mismatch, dtype=float)
        if self.mismatch.shape != (SAMPLERS,):
            raise ValueError(f"mismatch takes one offset for each of the {SAMPLERS} samplers")

    # TRIP POINTS
    def trip_points(self, trims):
        trims = np.asarray(trims)
        if trims.shape != (SAMPLERS,):
            raise ValueError(f"trims take one code for each of the {SAMPLERS} samplers, got {trims.shape}")
        if np.any((trims < 0) | (trims >= TRIM_CODES)) or np.any(trims != np.round(trims)):
            raise ValueError(f"trim codes must be integers 0..{TRIM_CODES - 1}, got {trims.tolist()}")
        if self.trim_step is None:
            if np.any(trims != NO_TRIM):
                raise ValueError("the block runs give no trim step, so only trim 64 can be modelled")
            return self.offset + self.mismatch
        return self.offset + self.mismatch + self.trim_step * (trims - NO_TRIM)

    def decide(self, value, noise_draw, trip):
        """1 where the input plus its noise lies above the trip point."""
        return (np.asarray(value) + self.noise * np.asarray(noise_draw) > trip).astype(np.uint8)

    # APERTURE
    def aperture_window(self, dt):
        """Weights of the sampling window on a grid of dt, centred on the sampling instant.

        The window is a Gaussian whose integral rises from 10% to 90% over the aperture.
        """
        sigma = self.aperture / APERTURE_10_90
        if sigma < dt / 20:
            return np.ones(1)
        reach = int(np.ceil(4 * sigma / dt))
        offsets = np.arange(-reach, reach + 1) * dt
        weights = np.exp(-0.5 * (offsets / sigma) ** 2)
        return weights / weights.sum()


def from_params(params, mismatch=None):
    figures = params.sampler
    return Samplers(
        offset=figures.offset,
        sampling_delay=figures.sampling_delay,
        aperture=figures.aperture,
        noise=figures.noise,
        trim_step=figures.trim_step,
        mismatch=np.zeros(SAMPLERS) if mismatch is None else mismatch,
    )


def sampler_of_sample(sample):
    """Sampler j that takes sample i of a word: j = (i + 4) mod 8."""
    return (np.asarray(sample) + 4) % SAMPLERS
