# ----------------------------------------------------------------------
# tech.py
# SKY130 layers and drawing rules
# ----------------------------------------------------------------------

import os

KIT = "sky130A"
GRID = 0.005
DBU = 0.001

# ---- layers (GDS layer, datatype) -----------------------------------

LAYERS = {
    "nwell":       (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin":   (64, 16),
    "sub.label":   (64, 59),
    "sub.pin":     (122, 16),
    "diff":        (65, 20),
    "tap":         (65, 44),
    "poly":        (66, 20),
    "poly.res":    (66, 13),
    "licon":       (66, 44),
    "li":          (67, 20),
    "li.label":    (67, 5),
    "li.pin":      (67, 16),
    "mcon":        (67, 44),
    "met1":        (68, 20),
    "met1.label":  (68, 5),
    "met1.pin":    (68, 16),
    "via":         (68, 44),
    "met2":        (69, 20),
    "met2.label":  (69, 5),
    "met2.pin":    (69, 16),
    "via2":        (69, 44),
    "met3":        (70, 20),
    "met3.label":  (70, 5),
    "met3.pin":    (70, 16),
    "via3":        (70, 44),
    "met4":        (71, 20),
    "met4.label":  (71, 5),
    "met4.pin":    (71, 16),
    "hvi":         (75, 20),
    "urpm":        (79, 20),
    "nsdm":        (93, 44),
    "psdm":        (94, 20),
    "npc":         (95, 20),
    "hvntm":       (125, 20),
}

# ---- rules (um), by rule name ---------------------------------------

RULES = {
    "nwell.1":      0.84,   # nwell width
    "nwell.2a":     1.27,   # nwell spacing
    "nwell.8":      2.0,    # HV nwell to any nwell spacing
    "difftap.1":    0.15,   # diff and tap width
    "difftap.3":    0.27,   # diff to tap spacing
    "difftap.14":   0.29,   # diff width inside hvi
    "difftap.15a":  0.30,   # hvi diff to diff spacing
    "difftap.19":   0.33,   # nwell enclosure of hvi n+ tap
    "difftap.8hv":  0.33,   # nwell enclosure of hvi p+ diff
    "difftap.23":   0.18,   # hvi enclosure of diff
    "hvi.1":        0.60,   # hvi width
    "hvi.2a":       0.70,   # hvi spacing
    "hvntm.1":      0.70,   # hvntm width
    "hvntm.2":      0.70,   # hvntm spacing
    "hvntm.3":      0.185,  # hvntm enclosure of n+ diff
    "nsd.psd.5":    0.125,  # implant enclosure of diff and tap
    "nsdm.2":       0.38,   # implant width
    "npc.2":        0.27,   # npc spacing
    "poly.1a":      0.15,   # poly width
    "poly.2":       0.21,   # poly spacing
    "poly.4":       0.075,  # field poly to diff spacing
    "poly.7":       0.25,   # diff extension past gate
    "poly.8":       0.13,   # gate endcap past diff
    "poly.9":       0.48,   # poly resistor to poly or diff spacing
    "P+ poly.1a":   0.35,   # uhrpoly width in any direction, as Magic names it
    "poly.13":      0.50,   # gate length inside hvi
    "licon.1":      0.17,   # contact size
    "licon.1b":     0.19,   # poly resistor contact width
    "licon.1c":     2.0,    # poly resistor contact length
    "licon.2":      0.17,   # contact spacing
    "licon.2c":     0.51,   # poly resistor contact spacing, long edges
    "licon.5a":     0.04,   # diff enclosure of contact
    "licon.5c":     0.06,   # diff enclosure of contact, one direction
    "licon.7":      0.12,   # tap enclosure of contact, one direction
    "licon.8":      0.05,   # poly enclosure of contact
    "licon.8a":     0.08,   # poly enclosure of contact, one direction
    "licon.9":      0.235,  # poly contact to p+ diff spacing
    "licon.11":     0.055,  # diff contact to gate spacing
    "licon.15":     0.10,   # npc enclosure of poly contact
    "urpm.1a":      1.27,   # urpm width
    "rpm.3":        0.20,   # rpm and urpm enclosure of poly resistor
    "rpm.4":        0.11,   # psdm enclosure of poly resistor
    "rpm.5":        0.095,  # npc enclosure of poly resistor
    "rpm.6":        0.20,   # rpm and urpm to nsdm spacing
    "li.1":         0.17,   # li width
    "li.3":         0.17,   # li spacing
    "li.5":         0.08,   # li enclosure of contact, one direction
    "li.6":         0.0561, # li area
    "ct.1":         0.17,   # mcon size
    "ct.2":         0.19,   # mcon spacing
    "m1.1":         0.14,   # met1 width
    "m1.2":         0.14,   # met1 spacing
    "m1.4":         0.03,   # met1 enclosure of mcon
    "m1.5":         0.06,   # met1 enclosure of mcon, one direction
    "m1.6":         0.083,  # met1 area
    "via.1a":       0.15,   # via size
    "via.2":        0.17,   # via spacing
    "via.4a":       0.055,  # met1 enclosure of via
    "via.5a":       0.085,  # met1 enclosure of via, one direction
    "m2.1":         0.14,   # met2 width
    "m2.2":         0.14,   # met2 spacing
    "m2.4":         0.055,  # met2 enclosure of via
    "m2.5":         0.085,  # met2 enclosure of via, one direction
    "m2.6":         0.0676, # met2 area
    "via2.1a":      0.20,   # via2 size
    "via2.2":       0.20,   # via2 spacing
    "via2.4":       0.04,   # met2 enclosure of via2
    "via2.4a":      0.085,  # met2 enclosure of via2, one direction
    "m3.1":         0.30,   # met3 width
    "m3.2":         0.30,   # met3 spacing
    "m3.3d":        0.40,   # met3 spacing beside metal wider than 3 um
    "m3.4":         0.065,  # met3 enclosure of via2
    "m3.6":         0.24,   # met3 area
    "via3.1":       0.20,   # via3 size
    "via3.2":       0.20,   # via3 spacing
    "via3.4":       0.06,   # met3 enclosure of via3
    "via3.5":       0.09,   # met3 enclosure of via3, one direction
    "m4.1":         0.30,   # met4 width
    "m4.2":         0.30,   # met4 spacing
    "m4.3":         0.065,  # met4 enclosure of via3
    "m4.5b":        0.40,   # met4 spacing beside metal wider than 3 um
}

# ---- thick-oxide devices ---------------------------------------------

# w_min and l_min are the smallest sizes the kit models bin; both lie at
# or above the drawing rules difftap.14 and poly.13.
DEVICES = {
    "pfet_g5v0d10v5": {"polarity": "p", "w_min": 0.42, "l_min": 0.50},
    "nfet_g5v0d10v5": {"polarity": "n", "w_min": 0.42, "l_min": 0.50},
}

MODEL_PREFIX = "sky130_fd_pr__"


def rule(name):
    return RULES[name]


def layer(name):
    return LAYERS[name]


def nm(value):
    """Length in um to integer database units, refused off the 5 nm grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-9 or units % round(GRID / DBU):
        raise ValueError(f"{value} um is off the {GRID * 1000:.0f} nm grid")
    return units


def snap(value):
    """Round up to the 5 nm grid, in database units."""
    step = round(GRID / DBU)
    return -(-value // step) * step


def kit_root(kit=KIT):
    """Folder of a kit under PDK_ROOT; a kit that is not installed is refused."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so no kit can be found")
    path = os.path.join(root, str(kit))
    if not os.path.isdir(path):
        raise ValueError(f"kit '{kit}' is not installed under PDK_ROOT")
    if kit != KIT:
        raise ValueError(f"kit '{kit}' is installed but transistorgrid draws for {KIT} only")
    return path
