# =============================================================================
# test_figures.py   measurements on signals with known answers
# =============================================================================
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from meas import (MeasureError, SlopeError, band_edges, conformity, dbm_to_peak,
                  least_margin, mean_over_periods, peak_abs, phase_margin,
                  settle_time, spread_db, tone_amplitude, worst)
from rawfile import sine

LEVELS = np.arange(-75, -10, 5, dtype=float)


# ---- levels and tones ---------------------------------------------------------

def test_dbm_to_peak_of_the_50_ohm_source():
    assert dbm_to_peak(-70) == pytest.approx(100e-6, rel=1e-9)
    assert dbm_to_peak(-20) == pytest.approx(31.62e-3, rel=1e-3)
    assert dbm_to_peak(-60) == pytest.approx(316.2e-6, rel=1e-3)


def test_tone_amplitude_of_known_sinusoid():
    # uneven steps, as a simulator takes them
    t = np.concatenate(([0.0], np.sort(np.random.default_rng(7).uniform(0, 2e-6, 4000)), [2e-6]))
    y = sine(t, 0.3, offset=0.7)
    assert tone_amplitude(t, y, 10e6, 2e-6, 10) == pytest.approx(0.3, rel=2e-3)


def test_tone_amplitude_ignores_other_harmonics():
    t = np.linspace(0, 2e-6, 20001)
    y = sine(t, 0.3) + sine(t, 0.1, frequency=30e6)
    assert tone_amplitude(t, y, 10e6, 2e-6, 10) == pytest.approx(0.3, rel=1e-3)


def test_mean_over_periods_of_a_rectified_sinusoid():
    t = np.linspace(0, 2e-6, 40001)
    y = np.abs(sine(t, 1.0))
    assert mean_over_periods(t, y, 10e6, 2e-6, 10) == pytest.approx(2 / math.pi, rel=1e-3)


def test_window_outside_the_data_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="outside"):
        mean_over_periods(t, t, 10e6, 2e-6, 5)


def test_nan_in_waveform_fails():
    t = np.linspace(0, 1e-6, 101)
    y = np.zeros_like(t)
    y[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        tone_amplitude(t, y, 10e6, 1e-6, 5)


# ---- conformity ---------------------------------------------------------------

def test_conformity_of_a_log_curve_of_known_slope():
    readings = 0.010 * (LEVELS + 100)
    err, slope, _ = conformity(LEVELS, readings, -70, -20)
    assert slope == pytest.approx(0.010, rel=1e-9)
    assert err == pytest.approx(0.0, abs=1e-9)


def test_conformity_finds_a_known_bump():
    # a 0.8 dB bump at -45 dBm on a 10 mV/dB law: residual against the fitted line
    readings = 0.010 * (LEVELS + 100)
    readings[LEVELS == -45] += 0.008
    chosen = (LEVELS >= -70) & (LEVELS <= -20)
    fit = np.polyfit(LEVELS[chosen], readings[chosen], 1)
    expected = np.max(np.abs(readings[chosen] - np.polyval(fit, LEVELS[chosen]))) / fit[0]
    err, slope, _ = conformity(LEVELS, readings, -70, -20)
    assert err == pytest.approx(expected, rel=1e-9)
    assert 0.7 < err < 0.8


def test_conformity_is_in_db_not_volts():
    # the same bump in dB on a 5 mV/dB law gives the same error
    low = 0.005 * (LEVELS + 100)
    high = 0.010 * (LEVELS + 100)
    low[LEVELS == -45] += 0.004
    high[LEVELS == -45] += 0.008
    assert conformity(LEVELS, low, -70, -20)[0] == pytest.approx(
        conformity(LEVELS, high, -70, -20)[0], rel=1e-9)


def test_falling_log_curve_fails():
    with pytest.raises(SlopeError):
        conformity(LEVELS, -0.010 * (LEVELS + 100), -70, -20)


def test_flat_log_curve_fails():
    with pytest.raises(SlopeError):
        conformity(LEVELS, 0.001 * (LEVELS + 100), -70, -20)


def test_missing_level_fails():
    keep = LEVELS != -45
    with pytest.raises(MeasureError, match="expected"):
        conformity(LEVELS[keep], 0.01 * LEVELS[keep], -70, -20)


# ---- spreads and worst values -------------------------------------------------

def test_spread_of_known_amplitudes():
    assert spread_db([0.5, 0.5 * 10 ** (0.7 / 20), 0.52]) == pytest.approx(0.7, abs=1e-9)


def test_spread_of_zero_amplitude_fails():
    with pytest.raises(MeasureError):
        spread_db([0.5, 0.0])


@pytest.mark.parametrize("values", [[0.3, -0.8, 0.5], [0.5, -0.8, 0.3], [-0.8, 0.5, 0.3]])
def test_worst_picks_the_largest_magnitude_in_any_order(values):
    assert worst(values) == -0.8


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst([])


# ---- band edges ---------------------------------------------------------------

def _chain(frequency, high_pass=0.8e6, low_pass=75e6):
    s = 1j * frequency
    return (s / (s + high_pass)) ** 9 * (1 / (1 + s / low_pass)) ** 8


def _analytic_edges(high_pass=0.8e6, low_pass=75e6):
    reference = abs(_chain(10e6, high_pass, low_pass))

    def below_3db(f):
        return 20 * math.log10(abs(_chain(f, high_pass, low_pass)) / reference) + 3.0
    return brentq(below_3db, 1e5, 10e6), brentq(below_3db, 10e6, 1e9)


def test_band_edges_of_a_known_response():
    frequency = np.logspace(5, 9, 801)
    gain_db, low, high = band_edges(frequency, 1e4 * _chain(frequency), 10e6)
    low_ref, high_ref = _analytic_edges()
    assert gain_db == pytest.approx(80 + 20 * math.log10(abs(_chain(10e6))), abs=1e-3)
    assert low == pytest.approx(low_ref, rel=5e-3)
    assert high == pytest.approx(high_ref, rel=5e-3)
    assert low < 10e6 < high


def test_band_edges_are_not_swapped_on_an_asymmetric_response():
    frequency = np.logspace(5, 9, 801)
    _, low, high = band_edges(frequency, _chain(frequency, 0.3e6, 150e6), 10e6)
    low_ref, high_ref = _analytic_edges(0.3e6, 150e6)
    assert low == pytest.approx(low_ref, rel=5e-3)
    assert high == pytest.approx(high_ref, rel=5e-3)


def test_band_edge_outside_the_sweep_fails():
    frequency = np.logspace(6.5, 9, 401)
    with pytest.raises(MeasureError, match="lower"):
        band_edges(frequency, _chain(frequency, 0.3e6), 10e6)


# ---- settling, peaks, noise ---------------------------------------------------

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 20e-6, 20001)
    y = 1.0 - np.exp(-t / 2e-6)
    assert settle_time(t, y, 1.0, 0.01, 0.0) == pytest.approx(2e-6 * math.log(100), rel=1e-3)
    assert settle_time(t, y, 1.0, 0.01, 1e-6) == pytest.approx(2e-6 * math.log(100) - 1e-6,
                                                               rel=1e-3)


def test_unsettled_waveform_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(t, t * 1e6, 2.0, 0.01, 0.0)


def test_peak_in_a_window():
    t = np.linspace(0, 10e-6, 10001)
    y = np.where(t < 5e-6, sine(t, 0.5), sine(t, 0.004))
    assert peak_abs(t, y, 6e-6, 8e-6) == pytest.approx(0.004, rel=1e-2)
    assert peak_abs(t, y, 1e-6, 3e-6) == pytest.approx(0.5, rel=1e-2)


# ---- loop gain ----------------------------------------------------------------

LOOP_FREQUENCY = np.logspace(0, 9, 361)


def delayed_loop(unity_hz, margin_deg, frequency=LOOP_FREQUENCY):
    """Gain of 1e4 with a pole at unity_hz / 1e4 and a delay that leaves margin_deg."""
    pole = unity_hz / math.sqrt(1e8 - 1)
    delay = (180.0 - margin_deg - math.degrees(math.atan(unity_hz / pole))) / 360 / unity_hz
    return 1e4 / (1 + 1j * frequency / pole) * np.exp(-2j * np.pi * frequency * delay)


def test_phase_margin_of_a_known_loop():
    margin, unity = phase_margin(LOOP_FREQUENCY, delayed_loop(1e6, 60.0))
    assert margin == pytest.approx(60.0, abs=0.2)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_phase_margin_of_a_two_pole_loop():
    s = 1j * LOOP_FREQUENCY
    gain = 1e3 / (1 + s / 1e3) / (1 + s / 1e6)
    unity = brentq(lambda f: abs(1e3 / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e6)) - 1, 1e4, 1e7)
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / 1e6))
    margin, found = phase_margin(LOOP_FREQUENCY, gain)
    assert margin == pytest.approx(expected, abs=0.3)
    assert found == pytest.approx(unity, rel=0.01)


def test_loop_that_never_crosses_unity_fails():
    with pytest.raises(MeasureError, match="never"):
        phase_margin(LOOP_FREQUENCY, 0.5 / (1 + 1j * LOOP_FREQUENCY / 1e3))


def test_loop_still_above_unity_at_the_top_fails():
    with pytest.raises(MeasureError, match="highest"):
        phase_margin(LOOP_FREQUENCY, 1e8 / (1 + 1j * LOOP_FREQUENCY / 1e3))


def test_loop_of_the_wrong_sign_fails():
    with pytest.raises(MeasureError, match="negative feedback"):
        phase_margin(LOOP_FREQUENCY, -delayed_loop(1e6, 60.0))


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_least_margin_of_two_loops_in_either_order(order):
    loops = {"fast": (LOOP_FREQUENCY, delayed_loop(1e6, 70.0)),
             "slow": (LOOP_FREQUENCY, delayed_loop(3e4, 45.0))}
    name, margin, unity = least_margin({key: loops[key] for key in order})
    assert name == "slow"
    assert margin == pytest.approx(45.0, abs=0.2)
    assert unity == pytest.approx(3e4, rel=0.01)


def test_least_margin_of_no_loops_fails():
    with pytest.raises(MeasureError):
        least_margin({})
