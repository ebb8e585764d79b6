"""jerboa-sizer: sizing, drawing and sign-off of mixer-first receivers on SKY130."""

__version__ = "0.1.0"


class DesignError(Exception):
    """A design file or a size that cannot be built."""
