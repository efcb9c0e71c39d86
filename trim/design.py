# =============================================================================
# design.py   code range and step of the trim
# =============================================================================
# The tap generator (cells/trim_network.py) places the taps for this step, and
# the production trim assumes it, so both read it from here.

CODES    = 32
MID_CODE = 16
TARGET   = 1.2          # V
STEP     = 0.1965e-2    # Vref step as a share of Vref(MID_CODE), whole reference
