"""Measurement code for the DABRIS receiver benches."""

from dabris.measure import MeasureError
from dabris.waveform import WaveformError, Waveforms, read_wrdata

__all__ = ["MeasureError", "WaveformError", "Waveforms", "read_wrdata"]
