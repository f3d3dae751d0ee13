"""Measurements on ngspice results for the mulnullmixer benches."""
from .measure import (MeasureError, available_power_dbm, compression_point, db, highpass_corner, mean_window,
                      phase_margin, read_table, settle_time, tone, worst)

__all__ = ["MeasureError", "available_power_dbm", "compression_point", "db", "highpass_corner", "mean_window",
           "phase_margin", "read_table", "settle_time", "tone", "worst"]
