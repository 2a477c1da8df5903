from frieze_tile.primitives.rstack import rstack
from frieze_tile.primitives.tap import tap
from frieze_tile.primitives.wpair import wpair
from frieze_tile.primitives.xhalf import xhalf

__all__ = ["rstack", "tap", "wpair", "xhalf"]
