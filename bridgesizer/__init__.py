"""Output-stage sizer for a bridge-tied class-D earpiece driver."""

__version__ = "0.1.0"
