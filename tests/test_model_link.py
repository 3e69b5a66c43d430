from pathlib import Path

import numpy as np
import pytest

from model import pi as pi_model
from model.link import Bank, Channel, Link
from model.loop import pi_codes
from model.params import load
from model.pulses import step_response
from model.sim import Lane, run
from model.stimulus import Transmitter

CASE = Path(__file__).parent / "cases" / "model_params_synthetic.json"


@pytest.fixture(scope="module")
def params():
    return load(CASE)


@pytest.fixture(scope="module")
def channel(params):
    return Channel(params)


def transmitter(params, **changes):
    settings = dict(ui=params.ui, slots=6000, start=35.3 * params.ui, ppm=3000, sj_uipp=0.2, seed=5)
    settings.update(changes)
    return Transmitter(**settings)


def walk(count, seed=1):
    """A code path of steps up to 4 codes, unwrapped, from code 72."""
    steps = np.random.default_rng(seed).integers(-4, 5, count)
    return np.cumsum(steps) - steps[0] + 72


# TRANSMITTER
def test_offset_jitter_and_bursts(params):
    quiet = transmitter(params, ppm=5000, sj_uipp=0.0, rj_ui=0.0)
    assert np.diff(quiet.edges) == pytest.approx(params.ui / 1.005)
    jittered = transmitter(params, ppm=5000, sj_uipp=0.0, rj_ui=0.018, slots=20000)
    spread = (jittered.edges - quiet.nominal_edges(np.arange(20001))) / params.ui
    assert spread.std() == pytest.approx(0.018, rel=0.03)
    swinging = transmitter(params, ppm=0, sj_uipp=0.4, rj_ui=0.0)
    deviation = (swinging.edges - (swinging.start + np.arange(6001) * params.ui)) / params.ui
    assert deviation.max() == pytest.approx(0.2, rel=0.01) and deviation.min() == pytest.approx(-0.2, rel=0.01)

    bursts = transmitter(params, slots=1600, bursts=((0, 600), (800, 600)))
    assert np.all(bursts.levels[600:800] == 0) and np.all(np.abs(bursts.levels[:600]) == 1)
    assert bursts.sent_index[800] == 600 and bursts.sent.size == 1200
    with pytest.raises(ValueError):
        transmitter(params, slots=100, bursts=((50, 60),))


def test_jitter_is_drawn_per_edge(params):
    short = transmitter(params, slots=5000, seed=9)
    long = transmitter(params, slots=9000, seed=9)
    assert np.array_equal(short.edges, long.edges[:5001])
    assert not np.array_equal(short.edges, transmitter(params, slots=5000, seed=10).edges)


# WAVE
def test_one_edge_gives_the_step_response(params):
    tx = transmitter(params, slots=1, ppm=0, sj_uipp=0.0, rj_ui=0.0, start=10.3 * params.ui)
    plain = Channel(params, crosstalk=False)
    plain.samplers.aperture = 0.0
    plain = Channel(params, samplers=plain.samplers, crosstalk=False)
    link = Link(params, tx, channel=plain)
    grid = np.arange(link.origin, link.origin + 40 * 32)
    wave = link.wave(grid[0], grid.size)
    step = step_response(params.pulse.victim, params.pulse.dt, params.ui, 0.1e-12)
    t = (grid - link.origin) * link.dt
    level = 2.0 * tx.sent[0] - 1.0
    # one UI of data from the start, then the idle line again
    expected = level * (np.interp(t - tx.edges[0], np.arange(step.size) * 0.1e-12, step, left=0.0)
                        - np.interp(t - tx.edges[1], np.arange(step.size) * 0.1e-12, step, left=0.0))
    assert np.abs(wave - expected).max() < 2e-3
    assert np.abs(wave).max() == pytest.approx(np.abs(params.pulse.victim).max(), rel=0.02)


def test_idle_line_gives_noise_alone(params):
    tx = transmitter(params, slots=200, bursts=((190, 10),))
    quiet = Channel(params, crosstalk=False)
    link = Link(params, tx, channel=quiet)
    words = [word for first in range(0, 18, 3) for word in link.words(first, [0] * 6)]
    ones = sum(bin(word).count("1") for word in words) / (len(words) * 32)
    assert 0.4 < ones < 0.6
    # 18 mV of trim is seven sigmas of noise
    high = Link(params, tx, channel=quiet, trims=[74] * 8)
    low = Link(params, tx, channel=quiet, trims=[54] * 8)
    assert all(word == 0 for first in range(0, 18, 3) for word in high.words(first, [0] * 6))
    assert all(word == 0xFFFFFFFF for first in range(0, 18, 3) for word in low.words(first, [0] * 6))


# SAMPLE INSTANTS
def test_decisions_follow_the_sample_instants(params):
    tx = transmitter(params, rj_ui=0.0, sj_uipp=0.0, ppm=0, slots=400)
    channel = Channel(params, crosstalk=False)
    channel.samplers.noise = 0.0
    link = Link(params, tx, channel=channel)
    units = [10, 14, 18, 60, 61, 130, 131, 131]
    words = link.words(8, units)
    word = np.repeat(np.arange(8, 12), 32)
    position = np.tile(np.arange(32), 4)
    early = np.zeros(12, dtype=np.int64)
    late = np.zeros(12, dtype=np.int64)
    early[8:] = units[0::2]
    late[8:] = units[1::2]
    times = link.sample_times(word, position, early, late)
    wave = link.wave(link.origin, 140 * 32)
    value = np.interp(times / link.dt, np.arange(140 * 32), wave)
    expected = (value > 0).astype(int)
    got = np.array([(w >> i) & 1 for w in words for i in range(32)])
    assert np.array_equal(got, expected)
    # code 32 is half a UI later, a turn of 128 codes two UI
    assert link.sample_times([8], [0], early + 32, late)[0] - link.sample_times([8], [0], early, late)[0] == (
        pytest.approx(0.5 * params.ui))
    assert (link.sample_times([8], [16], early, late)[0] - link.sample_times([8], [0], early, late)[0]
            == pytest.approx((4 + (units[1] - units[0]) / 64) * params.ui))
    base = link.sample_times([8], [0], np.full(12, 0), late)[0]
    assert link.sample_times([8], [0], np.full(12, 128), late)[0] - base == pytest.approx(2 * params.ui)
    assert base == pytest.approx(64 * params.ui + params.sampler.sampling_delay)


def test_bench_halves_match_the_fast_path(params, channel):
    codes = walk(600)
    fast = Link(params, transmitter(params), channel=channel)
    bench = Link(params, transmitter(params), channel=channel)
    units = []
    for w in range(599):
        units += [int(codes[w]), int(codes[w + 1])]
    fast_words = []
    for first in range(0, 597, 3):
        fast_words += fast.words(first, units[2 * first:2 * first + 6])
    bench_words = [bench.half(w, 0, pi_codes(int(codes[w]) % 128)) | bench.half(w, 1, pi_codes(int(codes[w + 1]) % 128)) << 16
                   for w in range(len(fast_words))]
    assert fast_words == bench_words


def test_bank_matches_each_link(params, channel):
    links = [Link(params, transmitter(params, seed=seed, ppm=ppm), channel=channel,
                  pi_table=pi_model.alternating(params.ui) if seed == 2 else None)
             for seed, ppm in ((1, 0), (2, 5000), (3, -5000))]
    alone = [Link(params, transmitter(params, seed=seed, ppm=ppm), channel=channel,
                  pi_table=pi_model.alternating(params.ui) if seed == 2 else None)
             for seed, ppm in ((1, 0), (2, 5000), (3, -5000))]
    bank = Bank(links)
    paths = [walk(2000, seed) for seed in (4, 5, 6)]
    for first in range(0, 1995, 3):
        units = [[int(path[first + h]) for h in (0, 1, 1, 2, 2, 3)] for path in paths]
        together = bank.words(first, [0, 1, 2], units).tolist()
        for lane, link in enumerate(alone):
            assert together[lane] == link.words(first, units[lane])


def test_samples_do_not_depend_on_the_code_history(params, channel):
    first = Link(params, transmitter(params), channel=channel)
    second = Link(params, transmitter(params), channel=channel)
    for w in range(0, 300, 3):
        first.words(w, [100] * 6)
        second.words(w, [100 + (w % 7)] * 6)
    assert first.words(300, [100] * 6) == second.words(300, [100] * 6)


# PIPELINE
class Scripted:
    """Stands in for the logic: its code register after posedge n + 1 is script[n]."""

    def __init__(self, script):
        self.script = script
        self.word = 0
        self.P = 0
        self.I = self.state = self.done = self.preset = self.phase = self.count = self.vote = 0

    @property
    def c(self):
        return self.P >> 8

    def step(self, samples, wake):
        self.P = (self.script[self.word] % 128) << 8
        self.word += 1


def test_codes_reach_the_samples_three_words_later(params, channel):
    script = [int(code) for code in walk(300, seed=8)]
    lane = Lane(Link(params, transmitter(params), channel=channel), np.ones(300, dtype=bool),
                logic=Scripted(script))
    trace = run([lane])[0]
    bench = Link(params, transmitter(params), channel=channel)
    register = [0] * 3 + [0] + [code % 128 for code in script]   # register[m + 3] holds c after posedge m
    for m in range(297):
        early = bench.half(m, 0, pi_codes(register[m]))
        late = bench.half(m, 1, pi_codes(register[m + 1]))
        assert lane.samples[m] == early | late << 16
    assert trace.early_units[10] % 128 == register[10] and trace.late_units[10] % 128 == register[11]


# CLOSED LOOP
def test_a_faster_transmitter_makes_the_code_fall(params):
    from model import figures, pda
    centre = pda.of_params(params).centre
    cases = [figures.make_case(params, ppm, 3, 390) for ppm in (5000, -5000)]
    figures.run_cases(cases)
    for case, sign in zip(cases, (-1, 1)):
        trace = case.trace
        assert trace.preset[-1] * sign > 0
        assert figures.ppm_of(trace.integral[-1]) == pytest.approx(case.ppm, abs=400)
        assert (trace.late_units[-1] - trace.late_units[200]) * sign > 0
        good, bad_words, estimate = figures.lock_result(case, centre, checked_ui=2500)
        assert good is not None and good <= 64
        assert estimate[0] == pytest.approx(case.ppm, rel=0.25)


def test_wake_follows_the_bursts(params):
    from model import figures
    case = figures.make_case(params, 0, 3, 240, bursts=((0, 600), (800, 600)))
    wake = case.wake
    assert not wake[:figures.WAKE_WORD].any() and wake[figures.WAKE_WORD]
    gap = np.flatnonzero(~wake[figures.WAKE_WORD:])[0] + figures.WAKE_WORD
    assert gap == pytest.approx(figures.WAKE_WORD + 600 / 8, abs=1.5)
    assert wake[gap + 26] and not wake[gap + 23]
    assert case.lane.wake[2:] == wake[:-2].tolist() and not any(case.lane.wake[:2])
