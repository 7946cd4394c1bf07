# -----------------------------------------------------------------------------
# __init__.py          betsinc measurement package
# -----------------------------------------------------------------------------


class MeasurementError(ValueError):
    """A waveform or sample set that cannot give a trustworthy figure."""
