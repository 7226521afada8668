# =============================================================================
# test_sweep_freq.py   RSSI error at 8 and 12 MHz on synthetic raw files
# =============================================================================

import numpy as np
import pytest

from meas import dbm_to_peak
from meas.benches import (FREQUENCY_LEVELS, FREQUENCY_OFFSETS_MHZ, frequency_window_end,
                          _label)
import postrun
from rawfile import settled, staircase, write_raw

SLOPE = 12e-3


def run_post(directory):
    return postrun.run_post("sweep_freq", directory)


def line(level):
    return 0.9 + SLOPE * (level + 45)


def write_run(directory, megahertz, error_db, tone_mhz=None, slope=SLOPE):
    """A staircase run whose settled reading at each level is the 10 MHz line plus
    error_db(level) times its slope, with 2f ripple and a first-order lag."""
    end = frequency_window_end(len(FREQUENCY_LEVELS) - 1)
    t = np.linspace(0, end, int(round(end / 2e-9)) + 1)
    ends = [frequency_window_end(index) for index in range(len(FREQUENCY_LEVELS))]
    target = staircase(t, ends, [0.9 + slope * (level + 45) + SLOPE * error_db(level)
                                 for level in FREQUENCY_LEVELS])
    peak = staircase(t, ends, [dbm_to_peak(level) for level in FREQUENCY_LEVELS])
    rssi = settled(t, target) + 1e-3 * np.sin(2 * np.pi * 2 * megahertz * 1e6 * t)
    emf = peak * np.sin(2 * np.pi * (tone_mhz or megahertz) * 1e6 * t)
    write_raw(directory / f"sweep_freq_{megahertz}.raw",
              {"time": t, "v(rssi)": rssi, "v(emf)": emf})


def write_set(directory, low=lambda level: 0.0, high=lambda level: 0.0, **faults):
    write_run(directory, 10, lambda level: 0.0, slope=faults.get("slope", SLOPE))
    write_run(directory, 8, low, tone_mhz=faults.get("tone_8"))
    write_run(directory, 12, high)


def test_known_errors_at_every_level(tmp_path):
    # 8 MHz reads low by a ramp, 12 MHz high by a constant
    write_set(tmp_path, low=lambda level: -0.01 * (level + 75),
              high=lambda level: 0.4)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["slope_mv_db"] == pytest.approx(12.0, abs=0.05)
    for level in FREQUENCY_LEVELS:
        label = _label(level)
        assert figures[f"err_8mhz_{label}_db"] == pytest.approx(-0.01 * (level + 75), abs=0.01)
        assert figures[f"err_12mhz_{label}_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["worst_8mhz_db"] == pytest.approx(-0.6, abs=0.01)
    assert figures["worst_12mhz_db"] == pytest.approx(0.4, abs=0.01)
    assert figures["worst_db"] == pytest.approx(0.6, abs=0.01)


@pytest.mark.parametrize("first, second", [(-0.7, 0.3), (0.3, -0.7)])
def test_worst_level_in_either_order(tmp_path, first, second):
    write_set(tmp_path, low=lambda level: first if level == -60 else
              second if level == -30 else 0.0)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["worst_8mhz_db"] == pytest.approx(-0.7, abs=0.01)


@pytest.mark.parametrize("low, high", [(-0.5, 0.2), (0.2, -0.5)])
def test_worst_frequency_in_either_order(tmp_path, low, high):
    write_set(tmp_path, low=lambda level: low, high=lambda level: high)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["worst_db"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("megahertz", [10] + list(FREQUENCY_OFFSETS_MHZ))
def test_missing_run_fails(tmp_path, megahertz):
    write_set(tmp_path)
    (tmp_path / f"sweep_freq_{megahertz}.raw").unlink()
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "worst_db" not in figures
    assert "no such raw file" in result.stderr


def test_garbled_run_fails(tmp_path):
    write_set(tmp_path)
    path = tmp_path / "sweep_freq_12.raw"
    path.write_bytes(path.read_bytes()[:-5000])
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "worst_db" not in figures
    assert "cut short" in result.stderr


def test_run_at_the_wrong_frequency_fails(tmp_path):
    write_set(tmp_path, tone_8=10)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "worst_db" not in figures
    assert "sweep_freq_8.raw" in result.stderr


def test_flat_rssi_fails(tmp_path):
    write_set(tmp_path, slope=1e-3)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "worst_db" not in figures
    assert "slope" in result.stderr
