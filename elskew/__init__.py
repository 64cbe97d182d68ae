"""elskew: multiple-input switching characterisation of sky130_fd_sc_hd cells."""

__version__ = "0.1.0"


class ElskewError(Exception):
    """An error the user can act on: bad input, missing file or failed run."""
