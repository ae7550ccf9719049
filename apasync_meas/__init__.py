# ==============================================================================
# __init__.py                  apasync waveform measurements
# ==============================================================================
# The tool modules are not imported here, because python3 -m would then find
# them loaded twice and warn.

from .errors import MeasError

__all__ = ["MeasError"]
