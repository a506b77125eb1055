# FLOORPLAN OF HT_COMPARATOR, bottom to top
# Tap rows between the device rows keep every diffusion well within Magic's 15 um latch-up distance,
# also once the devices grow.
FLOORPLAN = [
    ("logic", "n_logic", ["mcin", "msn1a", "msn1b", "mtp", "msn2b", "msn2a", "mbn"]),
    ("tap", "substrate_tap_low", "vss"),
    ("pair", "n_latch", ["mln1", "mln2"]),
    ("pair", "n_reset", ["mrl1", "mrl2"]),
    ("tap", "substrate_tap_middle", "vss"),
    ("swapped", "n_input", ["minp", "minn"]),
    ("tap", "substrate_tap_high", "vss"),
    ("tap", "well_tap_low", "vdd"),
    ("pair", "p_reset", ["mrp1", "mrp2"]),
    ("pair", "p_latch", ["mlp1", "mlp2"]),
    ("tap", "well_tap_middle", "vdd"),
    ("logic", "p_logic", ["mcip", "mkp1", "msp1a", "msp1b", "mtl", "msp2b", "msp2a", "mkp2", "mbp"]),
    ("tap", "well_tap_high", "vdd"),
]

PAIRS = [("fn", "fp"), ("outn", "outp"), ("inp", "inn"), ("q", "qb"), ("sr1", "sr2")]
CENTRE = ["tail"]
# Every other net takes two spines, mirror images of each other, so that the two halves of the cell see the
# same wiring with the nets of each pair exchanged.
TWINS = True
# The stubs of both nets of a pair reach the pair's outer track, so that neither net's stubs are the longer.
EVEN_STUBS = True

