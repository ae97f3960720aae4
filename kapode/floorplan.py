# ----------------------------------------------------------------------------
# floorplan.py : pixel pitch and boundary tracks
# ----------------------------------------------------------------------------

# pixel pitch (um)
PITCH_X = 30.0
PITCH_Y = 30.0

# comparator slot inside the pixel (um)
COMPARATOR_WIDTH = 26.0
