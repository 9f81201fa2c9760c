"""The primitives of the library; this face only hands on the names of its modules."""

from .devices import device, tied_dummies
from .floorplan import HALF_VIA, SHORTEST, SPACE, VIA_END, WIRE, Floorplan, Primitive
from .sizes import SIZES, Size, Sizes, fingered

__all__ = ["HALF_VIA", "SHORTEST", "SIZES", "SPACE", "VIA_END", "WIRE", "Floorplan", "Primitive", "Size", "Sizes",
           "device", "fingered", "tied_dummies"]
