LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "prboundary": (235, 4),
}

DBU = 0.001


def nm(value):
    """Micrometres to database units, refusing a value off the 5 nm grid."""
    units = round(value / DBU)
    if abs(units * DBU - value) > 1e-6 or units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units
