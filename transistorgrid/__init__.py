# ----------------------------------------------------------------------
# __init__.py
# transistorgrid, matched analog structures for SKY130
# ----------------------------------------------------------------------

from .device import Device, DeviceError

__all__ = ["Device", "DeviceError"]
