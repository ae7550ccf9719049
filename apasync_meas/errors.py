# ==============================================================================
# errors.py                    measurement failure
# ==============================================================================

class MeasError(Exception):
    """A measurement that cannot give a trustworthy figure."""
