# ----------------------------------------------------------------------
# gds_files.py
# copies of a written GDS and its placement report
# ----------------------------------------------------------------------

import os

from transistorgrid.array import placement_path


def later(path, seconds=10):
    stamp = os.path.getmtime(path) + seconds
    os.utime(path, (stamp, stamp))


def copy_gds(path, target):
    """Copy a GDS and its placement report in write order, the GDS left the newer."""
    with open(placement_path(path)) as source, open(placement_path(target), "w") as sink:
        sink.write(source.read())
    with open(path, "rb") as source, open(target, "wb") as sink:
        sink.write(source.read())
    later(target)
    return target
