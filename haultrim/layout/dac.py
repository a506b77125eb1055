# LADDER ORDER, left to right
# The MSB leg takes the three middle slots with its upper unit in the centre, so its centroid and that of the
# other ten units both lie on the row's centre. Of the orders that meet both, this one has the smallest
# first-order division error at the three ladder nodes under a linear gradient along the row.
LADDER = ["mu0", "mut", "mo1", "md1", "ms1", "mo2", "mu2", "md2", "mlt", "mo0", "md0", "ms0", "mu1"]
MSB_LEG = ["mu2", "mo2", "md2"]
LADDER_DUMMY = "mxl"

# FLOORPLAN OF HT_DAC, bottom to top
FLOORPLAN = [
    ("logic", "n_logic", ["mb3na", "mb3nb", "mb2na", "mb2nb", "mb1na", "mb1nb", "mb0na", "mb0nb",
                          "msno", "msnm", "mmoff", "mat", "mak", "mbn", "mbc"]),
    ("tap", "substrate_tap_low", "vss"),
    ("units", "n_input", ["mai1", "mai2"]),
    ("tap", "substrate_tap_middle", "vss"),
    ("centroid", "n_mirror", ["mmi", "mmo", "mxm"]),
    ("tap", "substrate_tap_high", "vss"),
    ("tap", "well_tap_low", "vdd"),
    ("logic", "p_logic", ["mb3pa", "mb3pb", "mb2pa", "mb2pb", "mb1pa", "mb1pb", "mb0pa", "mb0pb",
                          "mspo", "mspm", "mbs1", "mbs2"]),
    ("tap", "well_tap_middle", "vdd"),
    ("logic", "p_amplifier", ["mal1", "mal2", "mao", "mco", "mcd", "cac"]),
    ("tap", "well_tap_upper", "vdd"),
    ("slots", "p_ladder", [LADDER_DUMMY, *LADDER, LADDER_DUMMY]),
    ("tap", "well_tap_high", "vdd"),
]

PAIRS = []
CENTRE = []
