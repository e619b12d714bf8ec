# Layout helpers for WEFT row cells

from .cell import Cell, LayoutError, load_template
from .stack import Stack, contact_centres, snap

__all__ = ["Cell", "LayoutError", "Stack", "contact_centres", "load_template", "snap"]
