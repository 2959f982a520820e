"""Numbers of the crosstalk study (one place; rules and library constants come from the tables).

Sizes are in units of the smallest inverter the template draws (nmos PLAN.w_min, pmos PN_RATIO
times that, gate_l); a repeater "of size 4" has 4x those widths.
"""
from __future__ import annotations

from sorouteloop.layout.template import PLAN
from sorouteloop.layout.track import Track
from sorouteloop.rules import LIB, R

# --- the coupled track: victim (wire 1) between aggressors (wires 0, 2), nothing below -------
LENGTH_UM = 500.0
TRACKS = {
    "Metal2": Track(n=3, layer="Metal2", width=R["Mn.a"], spacing=R["Mn.b"], length=LENGTH_UM),
    "Metal3": Track(n=3, layer="Metal3", width=R["Mn.a"], spacing=R["Mn.b"], length=LENGTH_UM),
}
STUDY_LAYER = "Metal2"          # the cases run on this one; the other is extracted and reported
SECTIONS_PER_SEGMENT = 8        # pi sections per repeater segment (case V: 40 on the track)

# --- inverters ------------------------------------------------------------------------------
UNIT_WN = PLAN.w_min            # um
PN_RATIO = 1.5
GATE_L = LIB["gate_l"]
SOURCE_SIZE = 1.0               # the victim's and the aggressors' input inverter (fixed)
AGGRESSOR_SIZE = 32.0           # aggressor drivers (fixed, strong: the severe case)
AGGRESSOR_PRE = 6.0             # their pre-driver
FAR_END_LOAD_SIZE = 1.0         # the ordinary receiver at each aggressor's far end
LOAD_FF = 10.0                  # load on the victim's receiver output

# --- cases ----------------------------------------------------------------------------------
CASES = {"I": 0, "II": 1, "III": 2, "IV": 3, "V": 4}     # repeaters on the victim
RECEIVER_CASE = "RX"
TARGET = 0.95                   # glitch reduction the scaling must reach
SWEEP = (0.75, 0.80, 0.85, 0.90, 0.95)
CORNERS = ("typ", "slow")

# delay optimisation: sizes tried (geometric), then a finer grid around the best
SIZE_GRID = (1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 48, 64)
REFINE_POINTS = 5
# uniform scaling from the delay-optimal size: factors tried, then refined in the bracket
SCALE_GRID = (1, 1.25, 1.6, 2, 2.5, 3.2, 4, 6, 8, 12, 16, 24, 32)

# --- stimulus: one pattern per bench copy (ns); edges EDGE_NS 0-100 % -----------------------
EDGE_NS = 0.05
STEP_NS = 0.005
# the victim's driver input starts low (victim track high), the aggressor tracks start high
VICTIM_EDGES = (1.0, 3.0, 9.0, 15.0)          # track falls, rises (aggressors quiet), falls, rises
AGGRESSOR_EDGES = (5.0, 7.0, 11.0, 13.0)      # fall, rise (victim high), fall, rise (victim low)
DELAY_EDGES = VICTIM_EDGES[:2]                # delay = mean of these two (quiet aggressors)
GLITCH_WINDOW_NS = 2.0
STOP_NS = 17.0

# --- the receiver's limits (window.py) -------------------------------------------------------
MAP_AMPLITUDES = (0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2)     # fraction of VDD at V
MAP_WIDTHS_NS = (0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0)  # glitch width at half amplitude
MAP_EDGE_NS = 0.1               # glitch rise and fall (0-100 %); the aggressor ramp at A too
REJECT_FRACTION = 1 - TARGET    # rejected: output glitch below 5 % of VDD
DT_GRID_PS = (0, 25, 50, 75, 100, 125, 150, 200, 250, 300, 400)
DT_DRIVERS = 3                  # the Dt bench tries the smallest protected drivers
