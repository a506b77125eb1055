# LADDER ORDER, left to right
# The MSB leg takes the three middle slots with its upper unit in the centre, so its centroid and that of the
# other ten units lie on the row's centre. The other ten are in the order with the smallest worst step error
# under a linear gradient of unit strength along the row, to first order: 0.33 LSB per unit of relative
# gradient per slot, which tests/test_dac_layout.py computes.
LADDER = ["mut", "md1", "mo1", "ms0", "ms1", "mo2", "mu2", "md2", "mu0", "mo0", "mlt", "md0", "mu1"]
MSB_LEG = ["mu2", "mo2", "md2"]
LADDER_DUMMY = "mxl"

# FLOORPLAN OF HT_DAC, bottom to top
FLOORPLAN = [
    ("logic", "n_filter", ["mcf"]),
    ("tap", "substrate_tap_bottom", "vss"),
    ("logic", "n_logic", ["mb3na", "mb3nb", "mb2na", "mb2nb", "mb1na", "mb1nb", "mb0na", "mb0nb",
                          "msno", "msnm", "mmoff", "mric", "mrnc", "mat", "mak", "mvn", "mms", "mmf"]),
    ("tap", "substrate_tap_low", "vss"),
    # The reference diode and its copy into the PMOS diode share one diffusion, finger by finger.
    ("pair", "n_reference", ["mri", "mrn"]),
    ("tap", "substrate_tap_reference", "vss"),
    ("units", "n_input", ["mai1", "mai2"]),
    ("tap", "substrate_tap_middle", "vss"),
    ("centroid", "n_mirror", ["mmi", "mmo", "mxm"]),
    ("tap", "substrate_tap_high", "vss"),
    ("tap", "well_tap_low", "vdd"),
    ("logic", "p_bias", ["mrp", "mrs", "mvs", "mrk", "mrf"]),
    ("tap", "well_tap_high", "vdd"),
    # The ladder, both common-gate devices and their replicas, the sign switches and the code buffers sit in a
    # well of their own on the filtered rail vddf, so that a step of vdd reaches neither their junctions nor the
    # switches' gates.
    ("tap", "filtered_tap_low", "vddf"),
    ("logic", "p_amplifier", ["mal1", "mal2", "mao"], "vddf"),
    ("tap", "filtered_tap_amplifier", "vddf"),
    ("logic", "p_logic", ["mb3pa", "mb3pb", "mb2pa", "mb2pb", "mb1pa", "mb1pb", "mb0pa", "mb0pb",
                          "mspo", "mspm", "mco", "mcd", "mvo", "mvd", "cac"], "vddf"),
    ("tap", "filtered_tap_middle", "vddf"),
    ("slots", "p_ladder", [LADDER_DUMMY, *LADDER, LADDER_DUMMY], "vddf"),
    ("tap", "filtered_tap_high", "vddf"),
]

PAIRS = []
CENTRE = []
