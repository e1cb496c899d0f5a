class MeasurementError(Exception):
    """A measurement input is missing, garbled or from a failed run."""
