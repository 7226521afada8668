# =============================================================================
# meas/figures.py   figures from testbench waveforms and sweeps
# =============================================================================
import math

import numpy as np

SOURCE_OHMS = 50.0
MIN_SLOPE_V_PER_DB = 5e-3
SAMPLES_PER_PERIOD = 256


class MeasureError(Exception):
    """A figure that cannot be taken from the data given."""


class SlopeError(MeasureError):
    """An RSSI that does not rise fast enough for its conformity to mean anything."""


def dbm_to_peak(level_dbm):
    """Peak open-circuit EMF of the 50 ohm source at a level in dBm."""
    return math.sqrt(2.0 * SOURCE_OHMS * 1e-3 * 10.0 ** (level_dbm / 10.0))


def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value vectors must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    return t, y


def _periods(t, y, frequency, t_end, periods):
    t, y = _series(t, y)
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasureError("need a positive frequency and a whole number of periods")
    t_start = t_end - periods / frequency
    if t_start < t[0] - 1e-15 or t_end > t[-1] + 1e-15:
        raise MeasureError(f"window {t_start:.4g}..{t_end:.4g} s lies outside the data "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")
    count = int(periods * SAMPLES_PER_PERIOD)
    grid = t_start + (np.arange(count) + 0.5) * (t_end - t_start) / count
    return grid, np.interp(grid, t, y)


def mean_over_periods(t, y, frequency, t_end, periods):
    """Mean of y over a whole number of periods ending at t_end."""
    _, values = _periods(t, y, frequency, t_end, periods)
    return float(np.mean(values))


def tone_amplitude(t, y, frequency, t_end, periods):
    """Peak amplitude of the component of y at frequency, over whole periods."""
    grid, values = _periods(t, y, frequency, t_end, periods)
    phase = 2.0 * math.pi * frequency * grid
    in_phase = 2.0 * np.mean(values * np.cos(phase))
    quadrature = 2.0 * np.mean(values * np.sin(phase))
    return float(math.hypot(in_phase, quadrature))


def conformity(levels_dbm, readings, low_dbm, high_dbm, min_slope=MIN_SLOPE_V_PER_DB):
    """Largest |residual| of a least-squares line, in dB of its slope.

    Returns (error_db, slope in V/dB, residuals in dB). Raises SlopeError when the
    fitted slope is below min_slope, so a falling or flat RSSI never yields an error figure.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    values = np.asarray(readings, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1:
        raise MeasureError("levels and readings must be vectors of equal length")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values))):
        raise MeasureError("levels or readings hold NaN or infinity")
    chosen = (levels >= low_dbm - 1e-9) & (levels <= high_dbm + 1e-9)
    expected = int(round((high_dbm - low_dbm) / 5.0)) + 1
    if chosen.sum() < 3:
        raise MeasureError(f"fewer than three readings between {low_dbm} and {high_dbm} dBm")
    if chosen.sum() < expected:
        raise MeasureError(f"{chosen.sum()} readings between {low_dbm} and {high_dbm} dBm, "
                           f"{expected} expected")
    slope, intercept = np.polyfit(levels[chosen], values[chosen], 1)
    if not slope >= min_slope * (1 - 1e-9):
        raise SlopeError(f"RSSI slope {slope * 1e3:.3f} mV/dB is below "
                         f"{min_slope * 1e3:.1f} mV/dB")
    residuals = (values[chosen] - (slope * levels[chosen] + intercept)) / slope
    return float(np.max(np.abs(residuals))), float(slope), residuals


def spread_db(amplitudes):
    """Largest over least amplitude, in dB."""
    values = np.asarray(amplitudes, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("need two or more finite amplitudes")
    if np.any(values <= 0):
        raise MeasureError("amplitudes must be positive")
    return float(20.0 * math.log10(values.max() / values.min()))


def _crossing(freq, mag_db, index_low, index_high, target_db):
    f_low, f_high = math.log10(freq[index_low]), math.log10(freq[index_high])
    m_low, m_high = mag_db[index_low], mag_db[index_high]
    if m_high == m_low:
        return 10.0 ** f_low
    share = (target_db - m_low) / (m_high - m_low)
    return 10.0 ** (f_low + share * (f_high - f_low))


def band_edges(freq, magnitude, center):
    """Gain at center (dB) and the -3 dB edges below and above it (Hz)."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(magnitude))
    if freq.ndim != 1 or freq.shape != magnitude.shape or freq.size < 3:
        raise MeasureError("frequency and magnitude vectors must match")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    if not (freq[0] < center < freq[-1]):
        raise MeasureError("the centre frequency lies outside the sweep")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("magnitudes must be positive and finite")
    mag_db = 20.0 * np.log10(magnitude)
    gain_db = float(np.interp(math.log10(center), np.log10(freq), mag_db))
    target = gain_db - 3.0
    above = np.nonzero(freq > center)[0]
    below = np.nonzero(freq < center)[0]

    lower = None
    for index in below[::-1]:
        if mag_db[index] < target:
            lower = _crossing(freq, mag_db, index, index + 1, target)
            break
    upper = None
    for index in above:
        if mag_db[index] < target:
            upper = _crossing(freq, mag_db, index - 1, index, target)
            break
    if lower is None:
        raise MeasureError("no lower -3 dB edge inside the sweep")
    if upper is None:
        raise MeasureError("no upper -3 dB edge inside the sweep")
    return gain_db, float(lower), float(upper)


def worst(values, key=abs):
    """The value with the largest key, |x| by default."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("values hold NaN or infinity")
    return max(values, key=key)


def settle_time(t, y, final, tolerance, t_reference):
    """Time after t_reference from which y stays within tolerance of final."""
    t, y = _series(t, y)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    outside = np.nonzero(np.abs(y - final) > tolerance)[0]
    if outside.size and outside[-1] == y.size - 1:
        raise MeasureError("the waveform has not settled by the end of the data")
    if not outside.size:
        return 0.0
    last = outside[-1]
    # crossing back into the band, between the last point out and the next one in
    y0, y1 = y[last] - final, y[last + 1] - final
    bound = math.copysign(tolerance, y0)
    share = (bound - y0) / (y1 - y0) if y1 != y0 else 1.0
    t_in = t[last] + share * (t[last + 1] - t[last])
    return float(max(t_in - t_reference, 0.0))


def peak_abs(t, y, t_start, t_end):
    """Largest |y| between t_start and t_end."""
    t, y = _series(t, y)
    if t_start >= t_end or t_start < t[0] - 1e-15 or t_end > t[-1] + 1e-15:
        raise MeasureError("window lies outside the data")
    inside = (t >= t_start) & (t <= t_end)
    edges = np.interp([t_start, t_end], t, y)
    return float(max(np.max(np.abs(y[inside]), initial=0.0), np.max(np.abs(edges))))


def phase_margin(freq, loop_gain, sign_limit_deg=135.0):
    """Least phase margin (deg) of a loop gain and the unity-gain frequency (Hz) where it falls.

    The loop gain is the returned signal over the injected one with its sign taken out,
    so a loop in negative feedback starts near 0 degrees. Every downward unity crossing
    is judged and the least margin is returned.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasureError("frequency and loop-gain vectors must match")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain must be finite and nonzero")
    mag_db = 20.0 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > sign_limit_deg:
        raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees, so the loop is not "
                           f"in negative feedback at the lowest frequency")
    if mag_db[0] <= 0:
        raise MeasureError("loop gain is below unity at the lowest frequency, so it never "
                           "crosses unity")
    if mag_db[-1] >= 0:
        raise MeasureError("loop gain is still above unity at the highest frequency")
    falls = np.nonzero((mag_db[:-1] > 0) & (mag_db[1:] <= 0))[0]
    margins = []
    for index in falls:
        share = mag_db[index] / (mag_db[index] - mag_db[index + 1])
        log_f = math.log10(freq[index]) + share * math.log10(freq[index + 1] / freq[index])
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180.0 + crossing_phase, 10.0 ** log_f))
    return min(margins)


def least_margin(loops):
    """Name, phase margin and unity-gain frequency of the loop with the least margin.

    loops maps a name to (frequency, loop gain).
    """
    if not loops:
        raise MeasureError("no loops to judge")
    results = [(name,) + phase_margin(*data) for name, data in loops.items()]
    return min(results, key=lambda item: item[1])
