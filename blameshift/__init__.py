"""Setup-hold contours, Liberty and device blame for flip-flops, from ngspice."""

__version__ = "0.1.0"


class BlameshiftError(Exception):
    """A failure that the command line reports in one line and exits with 1."""
