# Thick-oxide row

import math
import pathlib
import tomllib

# Lengths are in um. Rule names are those of the kit's KLayout DRC deck.

# grid
GRID = 0.005                     # Magic's internal unit on this kit

# GDS layer and datatype of the kit's drawing layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)            # where Magic writes every Metal1 label
PSD = (14, 0)
NWELL = (31, 0)
THICK_GATE_OX = (44, 0)

# site and height
SITE_NAME = "HvCoreSite"
SITE_WIDTH = 0.48                # Metal2 pitch of the kit's technology LEF
TRACK_PITCH = 0.42               # Metal1 pitch
TRACKS = 18
HEIGHT = round(TRACKS * TRACK_PITCH, 3)   # 7.56

# supply rails on Metal1, centred on the cell's bottom (VSS) and top (VDD) edges
RAIL_WIDTH = 0.44
VSS_RAIL = (-RAIL_WIDTH / 2, RAIL_WIDTH / 2)
VDD_RAIL = (HEIGHT - RAIL_WIDTH / 2, HEIGHT + RAIL_WIDTH / 2)

# pins and routing tracks
PIN_LAYER = "metal1"
M1_TRACK_OFFSET = 0.0            # horizontal Metal1 tracks at y = offset + k * TRACK_PITCH
M2_TRACK_PITCH = SITE_WIDTH
M2_TRACK_OFFSET = SITE_WIDTH / 2  # vertical Metal2 tracks at the site centres
VIA1_PAD = (0.29, 0.21)          # Metal1 of the kit's Via1_XX, width by height
PIN_TRACKS = 2                   # Metal2 tracks that each signal pin must take a Via1 on
SIDE_KEEPOUT = 0.09              # half of M1.b: inner Metal1 stays this far from a side edge

# wells and implants
NWELL_BOTTOM = 3.28              # row edge of the NWell band
TIE_INSET = 0.185                # pSD.b / 2 + pSD.c1: ties of facing rows stay apart
TIE_HEIGHT = 0.30                # contacted tie Activ
NWELL_TOP = round(HEIGHT - TIE_INSET + 0.62, 3)   # NW.e1 above an n+ tie at the top edge
NMOS_TOP_MAX = round(NWELL_BOTTOM - 0.62, 3)      # NW.d1
PMOS_BOTTOM_MIN = round(NWELL_BOTTOM + 0.62, 3)   # NW.c1
PSD_BAND = (NWELL_BOTTOM, round(HEIGHT - 0.18, 3))  # half of pSD.b from the top edge
PSD_NFET_GATE_SPACE = 0.40       # pSD.j1
PSD_PFET_GATE_ENCLOSURE = 0.40   # pSD.i1, drawn by Magic around every PFET
# Magic grows its own oxide around an edge tie to TGO.f (0.86), 0.01 past TGO.a,
# so the row's oxide reaches past that to leave no notch along the edge
THICK_OXIDE_OVERHANG = round(0.27 + 0.01 - TIE_INSET + GRID, 3)
THICK_OXIDE_NARROW = 0.86        # TGO.f: a cell narrower than this widens its oxide
NARROW_EXTENSION = 0.24          # ThickGateOx and NWell past both sides of a narrow cell
TIE_END_SPACE = 0.62             # NW.e1: an n+ tie stays this far from a cell's sides

# tap policy
TAP_CELL = "vl_tap_1"
TAP_REACH = 20.0                 # LU.a and LU.b: any Activ within this of a tie
# The block places a tap at both ends of every row and at most this far apart along it,
# leaving 5 um of LU.b's reach as margin against single-event latch-up
TAP_DISTANCE = 15.0

# kit rules that the generators draw to
ACTIV_SPACE = 0.21               # Act.b
CONTACT = 0.16                   # Cnt.a
CONTACT_SPACE = 0.18             # Cnt.b
CONTACT_IN_ACTIV = 0.07          # Cnt.c
CONTACT_IN_POLY = 0.07           # Cnt.d
POLY_CONTACT_TO_ACTIV = 0.14     # Cnt.e
CONTACT_TO_GATE = 0.11           # Cnt.f
POLY_ENDCAP = 0.18               # Gat.c
POLY_SPACE = 0.18                # Gat.b
POLY_TO_ACTIV = 0.07             # Gat.d
M1_WIDTH = 0.16                  # M1.a
M1_SPACE = 0.18                  # M1.b
M1_ENDCAP = 0.05                 # M1.c1
NMOS_LENGTH_MIN = 0.45           # Gat.a3
PMOS_LENGTH_MIN = 0.40           # Gat.a4

# guard rings of a storage pair
RING_ACTIV = round(CONTACT + 2 * CONTACT_IN_ACTIV, 3)   # contacted ring Activ width
RING_TO_NWELL = 0.62             # NW.f1 (p+ ring) and NW.e1 (n+ ring)

# G3 node spacing comes from the specification, so it is read, not restated
LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "vigillatch.limits.toml"


def node_spacing_min(bit, limits=LIMITS):
    """Least distance between a bit's storage-node diffusions of opposite level (G3)."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    for spec in table.get("spec", []):
        if spec.get("name") == f"node_spacing_{bit}":
            return float(spec["min"])
    raise KeyError(f"{limits}: no node_spacing_{bit} row")


def snap(value):
    """Round a length to the layout grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def tracks(offset, pitch, low, high):
    """Track positions offset + k * pitch inside [low, high]."""
    k = math.ceil((low - offset) / pitch - 1e-9)
    places = []
    while offset + k * pitch <= high + 1e-9:
        places.append(round(offset + k * pitch, 3))
        k += 1
    return places


def m1_tracks(y0, y1):
    """Heights of the horizontal Metal1 tracks inside [y0, y1]."""
    return tracks(M1_TRACK_OFFSET, TRACK_PITCH, y0, y1)


def m2_tracks(x0, x1):
    """Places of the vertical Metal2 tracks inside [x0, x1]."""
    return tracks(M2_TRACK_OFFSET, M2_TRACK_PITCH, x0, x1)

# guarded storage frame: heights shared by every bit, from bottom to top
GATE_CONTACT_BAND = round(POLY_CONTACT_TO_ACTIV + CONTACT + CONTACT_IN_POLY + POLY_TO_ACTIV, 3)  # 0.44
RING_P_LOW = (TIE_INSET, round(TIE_INSET + RING_ACTIV, 3))                     # p+ ring, bottom side
STORE_NMOS_Y = round(RING_P_LOW[1] + GATE_CONTACT_BAND, 3)                     # NMOS Activ bottom
RING_P_HIGH = (round(NMOS_TOP_MAX - RING_ACTIV - GRID, 3), round(NMOS_TOP_MAX - GRID, 3))
STORE_WN_MAX = round(RING_P_HIGH[0] - GATE_CONTACT_BAND - STORE_NMOS_Y, 3)     # 0.99
RING_N_LOW = (PMOS_BOTTOM_MIN, round(PMOS_BOTTOM_MIN + RING_ACTIV, 3))         # n+ ring, bottom side
STORE_PMOS_Y = round(RING_N_LOW[1] + GATE_CONTACT_BAND, 3)                     # PMOS Activ bottom
RING_N_HIGH = (round(HEIGHT - TIE_INSET - RING_ACTIV, 3), round(HEIGHT - TIE_INSET, 3))
STORE_WP_MAX = round(RING_N_HIGH[0] - GATE_CONTACT_BAND - STORE_PMOS_Y, 3)     # 1.995
RING_SIDE_INSET = TIE_INSET       # ring Activ from a cell side, so a mirrored neighbour keeps pSD.b
