# ----------------------------------------------------------------------
# draw.py
# boxes, contact arrays, taps and port labels
# ----------------------------------------------------------------------

import klayout.db as kdb

from .tech import DBU, layer, rule, nm


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def layer_index(layout, name):
    number, datatype = layer(name)
    return layout.layer(number, datatype)


def box(cell, name, x0, y0, x1, y1):
    """Rectangle in database units; corners in any order."""
    shape = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer_index(cell.layout(), name)).insert(shape)
    return shape


def fit(length, size, space, margin):
    """Count and first offset of cuts that fit along a length."""
    room = length - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        return 0, 0
    span = count * size + (count - 1) * space
    start = margin + ((room - span) // 10) * 5
    return count, start


def cut_row(cell, name, x0, x1, y0, size, space, margin, vertical=False):
    """Row of square cuts between x0 and x1 with their lower edge at y0.

    With `vertical` the row runs along y between x0 and x1 and y0 is the
    left edge of the cuts.
    """
    count, start = fit(x1 - x0, size, space, margin)
    cuts = []
    for index in range(count):
        near = x0 + start + index * (size + space)
        corners = (y0, near) if vertical else (near, y0)
        cuts.append(box(cell, name, corners[0], corners[1],
                        corners[0] + size, corners[1] + size))
    return cuts


def span(shapes):
    """Bounding box of a list of boxes."""
    total = kdb.Box()
    for shape in shapes:
        total += shape
    return total


# ---- via pairs -------------------------------------------------------

CUT_RULES = {"via": ("via.1a", "via.2"), "via2": ("via2.1a", "via2.2"), "via3": ("via3.1", "via3.2")}


def cut_pair(cell, name, x, y, vertical=True):
    """Two cuts of a via level centred on (x, y), along y or along x."""
    size, space = (nm(rule(key)) for key in CUT_RULES[name])
    offset = (size + space) // 2
    boxes = []
    for sign in (-1, 1):
        cx, cy = (x, y + sign * offset) if vertical else (x + sign * offset, y)
        boxes.append(box(cell, name, cx - size // 2, cy - size // 2, cx + size // 2, cy + size // 2))
    return boxes


# ---- well taps -------------------------------------------------------

def tap_height():
    """Height of a tap strip, one contact with its enclosures."""
    return 2 * (nm(rule("licon.1")) // 2 + nm(rule("licon.7")) + 5)


def tap_strip(cell, x0, x1, yc, kind="n", pitch=None):
    """Contacted tap strip centred on yc, with li and a met1 strap.

    Contacts sit at the rule spacing, or `pitch` apart (nm) where given.
    Returns the met1 strap box.
    """
    contact = nm(rule("licon.1"))
    tap_half = tap_height() // 2
    implant = "nsdm" if kind == "n" else "psdm"
    tap = box(cell, "tap", x0, yc - tap_half, x1, yc + tap_half)
    grow = nm(rule("nsd.psd.5"))
    box(cell, implant, x0 - grow, tap.bottom - grow, x1 + grow, tap.top + grow)

    bottom = yc - contact // 2
    space = nm(rule("licon.2")) if pitch is None else max(pitch - contact, nm(rule("licon.2")))
    cuts = cut_row(cell, "licon", x0, x1, bottom, contact, space, nm(rule("licon.7")))
    strip = span(cuts)
    li_end = nm(rule("li.5"))
    box(cell, "li", strip.left - li_end, strip.bottom, strip.right + li_end, strip.top)

    mcon = nm(rule("ct.1"))
    space = nm(rule("ct.2")) if pitch is None else max(pitch - mcon, nm(rule("ct.2")))
    vias = cut_row(cell, "mcon", strip.left - li_end, strip.right + li_end,
                   yc - mcon // 2, mcon, space, 0)
    vias_box = span(vias)
    end = nm(rule("m1.5"))
    return box(cell, "met1", min(x0, vias_box.left - end), vias_box.bottom - end,
               max(x1, vias_box.right + end), vias_box.top + end)


# ---- wells -----------------------------------------------------------

def hv_well(cell, parts):
    """One nwell with its hvi over a list of boxes, at the HV enclosure."""
    grow = nm(rule("difftap.8hv"))
    outline = span(parts).enlarged(grow, grow)
    box(cell, "nwell", outline.left, outline.bottom, outline.right, outline.top)
    box(cell, "hvi", outline.left, outline.bottom, outline.right, outline.top)
    return outline


# ---- ports -----------------------------------------------------------

def port(cell, metal, shape, text):
    """Pin shape and text label of a port on a metal layer."""
    cell.shapes(layer_index(cell.layout(), metal + ".pin")).insert(shape)
    centre = shape.center()
    label = kdb.Text(text, kdb.Trans(centre.x, centre.y))
    cell.shapes(layer_index(cell.layout(), metal + ".label")).insert(label)
