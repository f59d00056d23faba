# ----------------------------------------------------------------------
# __init__.py
# transistorgrid, matched analog structures for SKY130
# ----------------------------------------------------------------------

from .device import Device, DeviceError
from .array import ArrayError, CentroidArray, CentroidError, DummyRing
from .mirror import Mirror, MirrorError
from .resistor import PolyResistor, ResistorError
from .rings import GuardRing, TapRing
from .router import RouteError, Router

__all__ = ["ArrayError", "CentroidArray", "CentroidError", "Device", "DeviceError", "DummyRing",
           "GuardRing", "Mirror", "MirrorError", "PolyResistor", "ResistorError", "RouteError",
           "Router", "TapRing"]
