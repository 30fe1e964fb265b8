class MeasurementError(ValueError):
    """Input that cannot give a trustworthy figure."""
