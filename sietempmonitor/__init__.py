from sietempmonitor.measure import (
    error_at_c,
    fit_line,
    nonlinearity_c,
    read_table,
    settle_error,
    settle_time,
    slope_mv_per_k,
    trim_error_c,
    value_at,
)
from sietempmonitor.trim import TrimError, trim_code

__all__ = [
    "TrimError",
    "error_at_c",
    "fit_line",
    "nonlinearity_c",
    "read_table",
    "settle_error",
    "settle_time",
    "slope_mv_per_k",
    "trim_code",
    "trim_error_c",
    "value_at",
]
