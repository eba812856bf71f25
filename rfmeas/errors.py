# ------------------------------------------------------------------------------
# errors.py: the package exception
# ------------------------------------------------------------------------------


class MeasError(Exception):
    """A measurement that cannot give a true figure; printed as an error, never a figure."""
