import numpy as np
import pytest

from model.sampler import APERTURE_10_90, Samplers, sampler_of_sample


def samplers(**changes):
    figures = dict(offset=0.002, sampling_delay=10e-12, aperture=10e-12, noise=2.5e-3, trim_step=1.8e-3)
    figures.update(changes)
    return Samplers(**figures)


def test_trip_point_rises_with_the_trim_code():
    trips = samplers().trip_points([64, 65, 63, 74, 54, 64, 0, 127])
    assert trips == pytest.approx([0.002, 0.0038, 0.0002, 0.020, -0.016, 0.002, 0.002 - 64 * 1.8e-3,
                                   0.002 + 63 * 1.8e-3])


def test_mismatch_moves_each_sampler():
    mismatch = np.array([0.01, 0, 0, 0, 0, 0, 0, -0.02])
    trips = samplers(mismatch=mismatch).trip_points([64] * 8)
    assert trips[0] == pytest.approx(0.012) and trips[7] == pytest.approx(-0.018)


def test_decision_against_the_trip_point():
    sampler = samplers(noise=0.0)
    trips = sampler.trip_points([64] * 8)
    assert sampler.decide([0.0021, 0.0019], [0, 0], trips[:2]).tolist() == [1, 0]
    # a higher code needs more input for a one
    raised = sampler.trip_points([70] * 8)
    assert sampler.decide([0.005], [0], raised[:1]).tolist() == [0]
    assert sampler.decide([0.013], [0], raised[:1]).tolist() == [1]
    # noise adds to the input
    noisy = samplers(noise=1e-3)
    assert noisy.decide([0.0015], [1.0], trips[:1]).tolist() == [1]


def test_trims_need_a_trim_step():
    untrimmed = samplers(trim_step=None)
    assert untrimmed.trip_points([64] * 8) == pytest.approx([0.002] * 8)
    with pytest.raises(ValueError, match="trim step"):
        untrimmed.trip_points([65] + [64] * 7)


@pytest.mark.parametrize("trims", [[64] * 7, [64] * 7 + [128], [64] * 7 + [-1], [64] * 7 + [64.5]])
def test_bad_trims_fail(trims):
    with pytest.raises(ValueError):
        samplers().trip_points(trims)


def test_aperture_window_has_the_10_90_width():
    dt = 0.1e-12
    window = samplers(aperture=10e-12).aperture_window(dt)
    rising = np.cumsum(window)
    width = (np.searchsorted(rising, 0.9) - np.searchsorted(rising, 0.1)) * dt
    assert width == pytest.approx(10e-12, rel=0.02)
    assert window.sum() == pytest.approx(1)
    assert APERTURE_10_90 == pytest.approx(2.563, abs=1e-3)
    assert samplers(aperture=0.0).aperture_window(dt).tolist() == [1.0]


def test_sample_to_sampler_map():
    assert sampler_of_sample(np.arange(8)).tolist() == [4, 5, 6, 7, 0, 1, 2, 3]
    assert sampler_of_sample(16) == 4
