# ROW
SITE_NAME = "ElmSite"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.36
GRID = 0.005

# RAILS AND TRACKS
RAIL_WIDTH = 0.26              # centred on y = 0 (VSS) and y = ROW_HEIGHT (VDD)
METAL1_PITCH = 0.42            # horizontal tracks at y = 0.42 k
METAL2_PITCH = 0.48            # vertical tracks at x = 0.24 + 0.48 k
METAL2_OFFSET = 0.24
VIA1_PAD_LONG = 0.29           # the platform's Via1_XX Metal1 pad
VIA1_PAD_SHORT = 0.21

# WELLS AND IMPLANTS
NWELL_BOTTOM = 1.61
NWELL_TOP = 3.76               # 0.40 past the VDD edge, shared with the mirrored row
PSD_BOTTOM = 1.61
# The pSD of the PMOS half runs 0.16 past the VDD edge. Where a tap sits
# diagonally across that edge from another cell, the two implants then meet
# in a 0.32 um neck instead of at a corner (pSD.a).
PSD_TOP = 3.52

# DEVICE WINDOWS
NMOS_ACTIV_BOTTOM = 0.30       # lowest NMOS Activ edge
NMOS_ACTIV_TOP = 1.30          # NW.d from NWELL_BOTTOM
PMOS_ACTIV_BOTTOM = 1.92       # NW.c from NWELL_BOTTOM
PMOS_ACTIV_TOP = 3.09          # Gat.c end cap, then Gat.b to the mirrored row

# KEEP-OUT FROM THE CELL SIDES
ACTIV_SIDE = 0.105             # half of Act.b
PMOS_ACTIV_SIDE = 0.31         # NW.c, so a cell is clean with its NWell cut at its sides
POLY_SIDE = 0.09               # half of Gat.b
METAL1_SIDE = 0.09             # half of M1.b

# TAP
TAP_SITES = 2
TAP_PSD_INSET = 0.16           # pSD.b to the next tap's tie, beside and mirrored below
TAP_NTIE_SIDE = 0.24           # NW.e when the NWell stops at the tap's sides
TAP_NTIE_TOP = 3.16            # pSD.d1 to the overhanging pSD of the mirrored row

# DEVICE RULES USED BY THE DRAWING
GATE_LENGTH = 0.13
CONT = 0.16
CONT_SPACE = 0.18
CONT_ACTIV_ENCLOSURE = 0.07    # Cnt.c
CONT_POLY_ENCLOSURE = 0.07     # Cnt.d
CONT_GATE_SPACE = 0.11         # Cnt.f
POLY_CONT_ACTIV_SPACE = 0.14   # Cnt.e
POLY_ENDCAP = 0.18             # Gat.c
METAL1_ENDCAP = 0.05           # M1.c1


def metal1_track(k):
    return round(k * METAL1_PITCH, 3)


def metal2_track(k):
    return round(METAL2_OFFSET + k * METAL2_PITCH, 3)
