# =============================================================================
# meas/__init__.py   measurements of the wenmere-rssi testbenches
# =============================================================================
from .raw import RawError, read_raw
from .figures import (MeasureError, SlopeError, band_edges, conformity, dbm_to_peak,
                      least_margin, mean_over_periods, peak_abs, phase_margin,
                      settle_time, spread_db, tone_amplitude, worst)

__all__ = ["RawError", "read_raw", "MeasureError", "SlopeError", "band_edges", "conformity",
           "dbm_to_peak", "least_margin", "mean_over_periods", "peak_abs", "phase_margin",
           "settle_time", "spread_db", "tone_amplitude", "worst"]
