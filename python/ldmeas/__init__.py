class MeasureError(Exception):
    """A waveform or table that cannot give a trustworthy figure."""
