import ctypes
from pathlib import Path

import numpy as np
import pytest
from pyibisami.ami.configurator import AMIParamConfigurator
from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

from measure.prbs import prbs

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "ami" / "prelock_rx.so"
AMI_FILE = ROOT / "ami" / "prelock_rx.ami"
UI = 125e-12
SAMPLES_PER_UI = 32
DT = UI / SAMPLES_PER_UI
PERIODS = 80
UNIT_PPM = 1e6 / 131072      # one unit of the integral word a word


@pytest.fixture(scope="module")
def library():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is not built; run make ami")
    return str(LIBRARY)


def defaults():
    configurator = AMIParamConfigurator(AMI_FILE.read_text())
    assert not configurator.ami_parsing_errors
    return dict(configurator.input_ami_params)


def clean_prbs(periods=PERIODS):
    """PRBS7 at 0.2 V, bit n over [n, n + 1) UI, with 0.25 UI linear edges centred on the bit boundaries."""
    bits = np.tile(prbs(7, 127, 0x7F), periods)
    levels = np.repeat(0.4 * bits - 0.2, SAMPLES_PER_UI)
    ramp = SAMPLES_PER_UI // 4
    wave = np.convolve(np.concatenate((np.full(ramp // 2, levels[0]), levels, np.full(ramp // 2, levels[-1]))),
                       np.ones(ramp) / ramp, mode="valid")
    return bits, wave[:levels.size]


def run(library, settings, wave, bits_per_call=None):
    values = defaults()
    values.update(settings)
    initializer = AMIModelInitializer(values)
    initializer.sample_interval = DT
    initializer.bit_time = UI
    initializer.channel_response = [0.0, 1 / DT] + [0.0] * 126
    model = AMIModel(library)
    model.initialize(initializer)
    out, clocks, parameters = model.getWave(wave, bits_per_call=bits_per_call or len(wave) // SAMPLES_PER_UI)
    stop = np.flatnonzero(clocks == -1.0)
    return model, out, clocks[:stop[0]] if stop.size else clocks, parameters


def ignore_bits():
    reserved = parse_ami_file_contents(AMI_FILE.read_text())[4]
    return int(reserved["Ignore_Bits"].pvalue)


# PARAMETER FILE
def test_ami_file_parses_with_the_reserved_parameters():
    errors, warnings, root, _, reserved, specific = parse_ami_file_contents(AMI_FILE.read_text())
    assert (errors, warnings, root) == ([], [], "prelock_rx")
    assert reserved["Init_Returns_Impulse"].pvalue is True
    assert reserved["GetWave_Exists"].pvalue is True
    assert {"ppm", "pi_code", "gain_override", "k1", "k2", "quiet_words", "acq_timeout"} <= set(specific)
    assert defaults()["pi_code"] == 0


# KNOWN ANSWERS
@pytest.mark.parametrize("ppm, code", [(3000, 40), (0, 0), (-5000, 90)])
def test_clean_prbs_gives_its_bits_at_one_ui(library, ppm, code):
    bits, wave = clean_prbs()
    model, out, clocks, parameters = run(library, {"ppm": ppm, "pi_code": code}, wave)
    assert model.msg.startswith(b"prelock_rx:")
    assert np.array_equal(out, wave)
    assert "TRACK" in parameters[-1]

    # Decisions at the sampling instants, half a UI after the clock times, are the bits they fall in.
    locked = clocks[clocks > ignore_bits() * UI]
    assert locked.size > 4000
    instants = locked + UI / 2
    index = np.floor(instants / UI).astype(int)
    decisions = np.interp(instants, np.arange(wave.size) * DT, wave) > 0
    assert np.array_equal(decisions, bits[index] == 1)
    assert np.array_equal(np.diff(index), np.ones(index.size - 1))

    # One instant a bit, near its centre, spaced by the bit time on average.
    position = instants / UI - index
    assert np.all(np.abs(position - 0.5) < 0.1)
    spacing = np.diff(locked) / UI
    assert spacing.mean() == pytest.approx(1.0, abs=1e-4)
    assert np.all(np.abs(spacing - 1) < 0.07)


@pytest.mark.parametrize("ppm", [3000, -3000])
def test_integral_word_follows_the_offset(library, ppm):
    _, wave = clean_prbs()
    _, _, _, parameters = run(library, {"ppm": ppm}, wave)
    integral = int(parameters[-1].split("(integral_out ")[1].split(")")[0])
    assert integral * UNIT_PPM == pytest.approx(ppm, rel=0.15)


def test_gain_override_changes_the_loop(library):
    _, wave = clean_prbs(20)
    _, _, plain, _ = run(library, {"ppm": 2000}, wave)
    _, _, override, _ = run(library, {"ppm": 2000, "gain_override": True, "k1": 6, "k2": 4}, wave)
    assert plain.size and override.size
    assert not np.array_equal(plain[:min(plain.size, override.size)], override[:min(plain.size, override.size)])


def test_blocks_of_any_size_give_the_same_clocks(library):
    _, wave = clean_prbs(10)
    handle = ctypes.CDLL(library)
    handle.AMI_Init.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.c_long, ctypes.c_double,
                                ctypes.c_double, ctypes.c_char_p, ctypes.POINTER(ctypes.c_char_p),
                                ctypes.POINTER(ctypes.c_void_p), ctypes.POINTER(ctypes.c_char_p)]
    handle.AMI_GetWave.argtypes = [ctypes.POINTER(ctypes.c_double), ctypes.c_long, ctypes.POINTER(ctypes.c_double),
                                   ctypes.POINTER(ctypes.c_char_p), ctypes.c_void_p]
    handle.AMI_Close.argtypes = [ctypes.c_void_p]

    def clocks_in_blocks(sizes):
        impulse = (ctypes.c_double * 128)(0.0, 1 / DT)
        memory, out, message = ctypes.c_void_p(), ctypes.c_char_p(), ctypes.c_char_p()
        status = handle.AMI_Init(impulse, 128, 0, DT, UI, b"(prelock_rx (ppm 1500) (pi_code 17))",
                                 ctypes.byref(out), ctypes.byref(memory), ctypes.byref(message))
        assert status == 1
        clocks, start, turn = [], 0, 0
        while start < wave.size:
            size = min(sizes[turn % len(sizes)], wave.size - start)
            block = (ctypes.c_double * size)(*wave[start:start + size])
            buffer = (ctypes.c_double * (size // SAMPLES_PER_UI + 1))()
            assert handle.AMI_GetWave(block, size, buffer, ctypes.byref(out), memory) == 1
            written = list(buffer)
            clocks.extend(written[:written.index(-1.0)])
            start += size
            turn += 1
        handle.AMI_Close(memory)
        return np.array(clocks)

    whole = clocks_in_blocks([wave.size])
    pieces = clocks_in_blocks([32 * 7, 32 * 130 + 5, 32 * 3])
    # Small blocks hold back a few clock times for the next block, never more than two words of them.
    assert whole.size > 1200
    assert whole.size - 18 <= pieces.size <= whole.size
    assert np.array_equal(whole[:pieces.size], pieces)


# REJECTED SETTINGS
@pytest.mark.parametrize("settings", [{"pi_code": 128}, {"ppm": 7000}, {"k1": 9}, {"acq_timeout": 0},
                                      {"gain_override": "maybe"}, {"nokit_trim": 3}])
def test_out_of_range_settings_are_rejected(library, settings):
    values = defaults()
    values.update(settings)
    initializer = AMIModelInitializer(values)
    initializer.sample_interval = DT
    initializer.bit_time = UI
    model = AMIModel(library)
    model.initialize(initializer)
    assert model.msg.startswith(b"prelock_rx rejected:")


def test_a_coarse_wave_is_rejected(library):
    initializer = AMIModelInitializer(defaults())
    initializer.sample_interval = UI / 2
    initializer.bit_time = UI
    model = AMIModel(library)
    model.initialize(initializer)
    assert model.msg.startswith(b"prelock_rx rejected:")
