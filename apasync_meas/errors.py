# ==============================================================================
# errors.py                    measurement failure
# ==============================================================================

class MeasError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def read_text(path):
    """Text of a file, or a MeasError that names it."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{path}: cannot read ({error})") from None
