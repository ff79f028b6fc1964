class ElmLayers:
    Activ = (1, 0)
    GatPoly = (5, 0)
    Cont = (6, 0)
    nSD = (7, 0)
    pSD = (14, 0)
    NWell = (31, 0)
    Metal1 = (8, 0)
    Metal1_pin = (8, 2)
    Metal1_text = (8, 25)
    Via1 = (19, 0)
    Metal2 = (10, 0)
    prBoundary = (189, 0)


# TABLE NAMES
# Each entry is the layer name and purpose as the IHP layer table spells them.
TABLE_NAMES = {
    "Activ": ("Activ", "drawing"),
    "GatPoly": ("GatPoly", "drawing"),
    "Cont": ("Cont", "drawing"),
    "nSD": ("nSD", "drawing"),
    "pSD": ("pSD", "drawing"),
    "NWell": ("NWell", "drawing"),
    "Metal1": ("Metal1", "drawing"),
    "Metal1_pin": ("Metal1", "pin"),
    "Metal1_text": ("Metal1", "text"),
    "Via1": ("Via1", "drawing"),
    "Metal2": ("Metal2", "drawing"),
    "prBoundary": ("prBoundary", "drawing"),
}


def layer_map():
    """Name to (number, datatype) for every layer that cell sources may draw."""
    return {name: tuple(getattr(ElmLayers, name)) for name in TABLE_NAMES}
