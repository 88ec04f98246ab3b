"""rppd resistance from the kit's model"""

# Sheet resistance of the kit's res_typ, res_bcs and res_wcs libraries, ohm per square
SHEET = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}

# Contact resistance of each head, ohm um (rzspec), and the width that the model adds to the
# drawn one, um (0.006 um in the subcircuit's weff and the r3_cmc xw of 0.006 um again)
HEAD = 35.0
WIDTH_GROWTH = 0.012


def ohms(w, l, sheet=SHEET["typ"]):
    """Low-field resistance of one unbent rppd (b = 0) w x l um, both heads included."""
    if w <= 0 or l <= 0:
        raise ValueError(f"an rppd of {w} x {l} um has no resistance")
    return sheet * l / (w + WIDTH_GROWTH) + 2 * HEAD / w
