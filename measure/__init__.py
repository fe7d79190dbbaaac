# ---------------------------------------------------------------------------
# __init__.py  waveform measurements for the oscillator testbenches
# ---------------------------------------------------------------------------

from .waves import MeasureError, read

__all__ = ["MeasureError", "read"]
