# ----------------------------------------------------------------------
# rings.py
# dummy ring around a centroid array
# ----------------------------------------------------------------------

import numbers

from .array import ArrayError, SLOTS


class DummyRing:
    """Rings of dummy sites around the grid of a placed CentroidArray.

    A dummy site is drawn exactly like an active one, with its gates,
    drains and sources on VDD, so every active unit sees the same
    surroundings.
    """

    def __init__(self, array, width=1):
        if isinstance(width, bool) or not isinstance(width, numbers.Integral) or width < 1:
            raise ArrayError(f"dummy ring width must be a whole number of sites of 1 or more, "
                             f"not {width!r}")
        if getattr(array, "cell", None) is None:
            raise ArrayError("place the array before adding its dummy ring")
        if array.ring:
            raise ArrayError("the array already has a dummy ring")
        self.array = array
        self.width = int(width)
        side = array.side
        self.sites = [(column, row)
                      for row in range(-self.width, side + self.width)
                      for column in range(-self.width, side + self.width)
                      if not (0 <= column < side and 0 <= row < side)]
        for column, row in self.sites:
            array._put(column, row, [None] * SLOTS)
        array.ring = self.width
        array.draw_well()
