"""Measurements for the Pulmira sigma-delta modulator benches."""

from .measure import (
    MeasureError,
    average_power,
    bits_from_levels,
    ideal_modulator,
    read_wrdata,
    sample,
    sinc2_decode,
    sndr,
    worst_common_mode,
)

__all__ = [
    "MeasureError",
    "average_power",
    "bits_from_levels",
    "ideal_modulator",
    "read_wrdata",
    "sample",
    "sinc2_decode",
    "sndr",
    "worst_common_mode",
]
