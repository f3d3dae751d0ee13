"""Measurements on ngspice results for the mulnullmixer benches."""
from .measure import (MeasureError, available_power_dbm, compression_point, db, dsb_noise_figure, highpass_corner,
                      last_period, mean_window, phase_margin, read_table, settle_time, tone, value_at, worst)

__all__ = ["MeasureError", "available_power_dbm", "compression_point", "db", "dsb_noise_figure", "highpass_corner",
           "last_period", "mean_window", "phase_margin", "read_table", "settle_time", "tone", "value_at", "worst"]
