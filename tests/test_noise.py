import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.noise import read_spectrum, total_rms, window_rms

DECK = Path(__file__).parent / "cases" / "rc_noise.sp"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15                 # ngspice default of 27 C
RC_CAPACITANCE = 1e-12
RC_TIME = 1e-9                  # 1 kohm and 1 pF


@pytest.fixture(scope="module")
def rc_spectrum(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc_noise")
    assert shutil.which("ngspice"), "ngspice is not installed"
    subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=60)
    path = folder / "rc_noise.txt"
    assert path.is_file(), "ngspice wrote no rc_noise.txt"
    return read_spectrum(path, ["onoise_spectrum"])


def averaged_rc_rms(window):
    # Variance of the mean over T of first-order noise with variance kT/C and time constant RC.
    ratio = window / RC_TIME
    variance = BOLTZMANN * KELVIN / RC_CAPACITANCE * 2 / ratio ** 2 * (ratio - 1 + math.exp(-ratio))
    return math.sqrt(variance)


def test_rc_output_noise_is_kt_over_c(rc_spectrum):
    rms = total_rms(rc_spectrum["frequency"], rc_spectrum["onoise_spectrum"])
    assert rms == pytest.approx(math.sqrt(BOLTZMANN * KELVIN / RC_CAPACITANCE), rel=0.01)


@pytest.mark.parametrize("window", [0.2e-9, 1e-9, 10e-9])
def test_rc_noise_averaged_over_a_window(rc_spectrum, window):
    rms = window_rms(rc_spectrum["frequency"], rc_spectrum["onoise_spectrum"], window)
    assert rms == pytest.approx(averaged_rc_rms(window), rel=0.01)


def test_white_density_over_a_window():
    frequency = np.logspace(6, 13, 141)
    density = np.full_like(frequency, 10e-9)
    window = 20e-12
    assert window_rms(frequency, density, window) == pytest.approx(math.sqrt(1e-16 / (2 * window)), rel=0.01)
    assert window_rms(frequency, density, 2 * window) == pytest.approx(math.sqrt(1e-16 / (4 * window)), rel=0.01)


def test_window_rejects_a_short_sweep():
    frequency = np.logspace(6, 11, 101)
    density = np.full_like(frequency, 10e-9)
    with pytest.raises(ValueError, match="does not cover"):
        window_rms(frequency, density, 20e-12)


def test_rejects_negative_or_unordered_input():
    frequency = np.logspace(6, 13, 141)
    density = np.full_like(frequency, 10e-9)
    density[3] = -1e-9
    with pytest.raises(ValueError, match="negative"):
        total_rms(frequency, density)
    with pytest.raises(ValueError, match="increasing"):
        total_rms(frequency[::-1], np.abs(density))


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spectrum(tmp_path / "absent.txt", ["inoise_spectrum"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" frequency inoise_spectrum\n 1e6 1e-8\n 1e7 nine\n 1e8 1e-8\n")
    with pytest.raises(ValueError, match="unreadable"):
        read_spectrum(path, ["inoise_spectrum"])
    path.write_text(" frequency inoise_spectrum\n 1e6 1e-8\n 1e7 1e-8 3\n 1e8 1e-8\n")
    with pytest.raises(ValueError, match="rows"):
        read_spectrum(path, ["inoise_spectrum"])
    path.write_text(" frequency onoise_spectrum\n 1e6 1e-8\n 1e7 1e-8\n 1e8 1e-8\n")
    with pytest.raises(ValueError, match="no column"):
        read_spectrum(path, ["inoise_spectrum"])
