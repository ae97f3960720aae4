# ----------------------------------------------------------------------------
# floorplan.py : pixel pitch and boundary tracks
# ----------------------------------------------------------------------------

# pixel pitch (um)
PITCH_X = 30.0
PITCH_Y = 30.0

# comparator slot inside the pixel (um), and where its origin is placed
COMPARATOR_WIDTH  = 26.0
COMPARATOR_ORIGIN = (0.52, 0.48)

# ============================================================================
# Logic band
# ============================================================================

# NMOS diffusion bottom, first channel track and the PMOS diffusion top (um)
LOGIC_Y     = 19.27
TRACK_FIRST = 20.55
TRACK_PITCH = 0.46
TRACKS      = 17
PMOS_TOP    = 29.21

# ============================================================================
# Boundary tracks
# ============================================================================

# horizontal lines on met2, centre y (um); the logic lines sit on channel tracks
ROW_LINES = {
    "ack_row":   21.47,
    "req_row_n": 22.85,
    "rst_row":   23.31,
}
GLOBAL_LINES = {
    "vbn":  19.45,
    "vbot": 19.95,
    "grst": 22.39,
    "win":  23.77,
}
LINE_WIDTH = 0.28

# vertical lines on met3, centre x (um)
COLUMN_LINES = {
    "rst_col":   0.90,
    "req_col_n": 1.60,
}
COLUMN_WIDTH = 0.40

# horizontal supply straps on met4, (bottom, top) in um; vdd is shared with the
# pixel mirrored above
STRAPS = {
    "vss": (18.58, 19.08),
    "vdd": (29.50, 30.00),
}

# rails of the logic band, tap strips from x = RAIL_INSET to the pitch less it
RAIL_INSET = 0.18
