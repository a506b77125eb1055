from dataclasses import replace
from itertools import combinations

import numpy as np
import pytest

from haultrim import netlist, record
from haultrim.layout import comparator, dac, floorplan
from haultrim.layout.routing import MosRow, Plan, TapRow, place, well_of
from shapes import shape

TOPOLOGY = {entry[0]: entry for entry in netlist.TOPOLOGY["ht_dac"]}
CODES = range(8)
GRADIENT = 1e-6  # relative unit strength per slot, small enough for first order
STEP_ERROR_LIMIT = 0.34  # LSB per unit of relative gradient per slot


@pytest.fixture(scope="module")
def sizes():
    return record.load("sky130", "ht_dac")


@pytest.fixture(scope="module")
def built(sizes):
    return floorplan.rows("ht_dac", sizes, dac.FLOORPLAN)


def row(built, name):
    return next(each for each in built if each.name == name)


def instances(built):
    labels = []
    for each in built:
        if isinstance(each, MosRow):
            labels += [segment.label for segment in each.segments] + [plate.label for plate in each.aside]
    return labels


# FIRST-ORDER LADDER MODEL
# With every gate at one voltage and both buses at one potential, the ladder divides as a network of
# conductances in the units' strengths, whatever region the units work in.
def conducts(name, code):
    gate = TOPOLOGY[name][3]
    if gate == "vss":
        return True
    bit = (code >> int(gate[1])) & 1
    return bit == (gate[2] == "x")


def output(order, gradient):
    centre = (len(order) - 1) / 2
    strength = {name: 1 + gradient * (order.index(name) - centre) for name in order}
    nodes = sorted({net for name in order for net in TOPOLOGY[name][2:5:2]} - {"obus", "dbus"})
    currents = []
    for code in CODES:
        on = [name for name in order if conducts(name, code)]
        matrix, drive = np.zeros((len(nodes), len(nodes))), np.zeros(len(nodes))
        drive[nodes.index("n0")] = 1
        for name in on:
            ends = [nodes.index(net) for net in TOPOLOGY[name][2:5:2] if net in nodes]
            for first in ends:
                matrix[first, first] += strength[name]
                for second in ends:
                    if second != first:
                        matrix[first, second] -= strength[name]
        potential = np.linalg.solve(matrix, drive)
        currents.append(sum(strength[name] * potential[nodes.index(TOPOLOGY[name][4])]
                            for name in on if TOPOLOGY[name][2] == "obus"))
    return np.array(currents)


def step_error(order):
    """Worst step error in LSB per unit of relative gradient per slot, to first order."""
    currents = output(order, GRADIENT)
    lsb = (currents[-1] - currents[0]) / (len(CODES) - 1)
    return np.abs(np.diff(currents) / lsb - 1).max() / GRADIENT


# LADDER ROW
def test_ladder_model_divides_in_eighths():
    currents = output(dac.LADDER, 0)
    assert currents == pytest.approx(np.arange(8) / 8, abs=1e-12)


def test_ladder_row_has_every_unit_once_and_dummies_at_both_ends(built):
    labels = [segment.label for segment in row(built, "p_ladder").segments]
    assert labels[0].startswith(dac.LADDER_DUMMY) and labels[-1].startswith(dac.LADDER_DUMMY)
    assert labels[1:-1] == dac.LADDER
    assert sorted(dac.LADDER) == sorted(name for name, entry in TOPOLOGY.items()
                                        if entry[1].startswith(("leg", "series", "term")))


def test_msb_leg_and_the_rest_are_centred(built):
    labels = [segment.label for segment in row(built, "p_ladder").segments]
    centre = (len(labels) - 1) / 2
    msb = [labels.index(name) for name in dac.MSB_LEG]
    rest = [labels.index(name) for name in dac.LADDER if name not in dac.MSB_LEG]
    assert labels[round(centre)] == "mu2"
    assert np.mean(msb) == centre
    assert np.mean(rest) == centre


def test_ladder_order_keeps_gradient_steps_small():
    assert step_error(dac.LADDER) < STEP_ERROR_LIMIT
    assert step_error(sorted(dac.LADDER)) > 3 * STEP_ERROR_LIMIT


def test_no_exchange_of_two_units_lowers_the_step_error():
    error = step_error(dac.LADDER)
    for first, second in combinations(range(len(dac.LADDER)), 2):
        order = list(dac.LADDER)
        order[first], order[second] = order[second], order[first]
        assert step_error(order) >= error - 1e-3, f"exchanging {order[second]} and {order[first]}"


# SIGN MIRROR
def test_mirror_is_common_centroid_between_dummies(built):
    labels = [segment.label.rsplit("_", 1)[0] for segment in row(built, "n_mirror").segments]
    assert labels == ["mxm", "mmi", "mmo", "mmo", "mmi", "mxm"]


# EVERY DEVICE ONCE
def test_floorplan_names_every_device_once(built, sizes):
    expected = [name for name, *_ in netlist.instances("ht_dac", sizes)]
    # the reference diode and its copy share one diffusion in two halves, named after both
    placed = [name for label in instances(built)
              for name in (["mri", "mrn"] if label.startswith("mri_mrn_") else [label])]
    assert sorted(label for label in placed if label in expected) == sorted(expected + ["mri", "mrn"])
    assert [label for label in placed if label not in expected] == [
        "n_reference_dummy_left", "n_reference_dummy_right", "n_input_dummy_left", "n_input_dummy_right"]


def test_floorplan_missing_a_device_fails(sizes):
    cut = [(kind, name, [member for member in members if member != "mmoff"], *rest) if kind != "tap"
           else (kind, name, members) for kind, name, members, *rest in dac.FLOORPLAN]
    with pytest.raises(RuntimeError, match="missing \\['mmoff'\\]"):
        floorplan.rows("ht_dac", sizes, cut)


def test_floorplan_naming_a_device_in_two_rows_fails(sizes):
    doubled = [*dac.FLOORPLAN, ("logic", "spare", ["mmoff"])]
    with pytest.raises(RuntimeError, match="does not match its topology"):
        floorplan.rows("ht_dac", sizes, doubled)


def test_slots_row_with_the_wrong_unit_count_fails(sizes):
    short = [(kind, name, members[1:], *rest) if name == "p_ladder" else (kind, name, members, *rest)
             for kind, name, members, *rest in dac.FLOORPLAN]
    with pytest.raises(RuntimeError, match="places 1 units of mxl"):
        floorplan.rows("ht_dac", sizes, short)


# WELLS
def test_ladder_sits_in_the_filtered_well(sizes):
    built = floorplan.rows("ht_dac", sizes, dac.FLOORPLAN)
    assert row(built, "p_ladder").well == "vddf" and row(built, "p_logic").well == "vddf"
    assert row(built, "p_amplifier").well == "vddf" and row(built, "p_bias").well == "vdd"


def test_device_whose_bulk_is_not_its_well_fails(sizes):
    # mrp has its bulk at vdd, so it can't join the rows on the filtered rail
    moved = [(kind, name, [*members, "mrp"], *rest) if name == "p_logic"
             else (kind, name, [member for member in members if member != "mrp"], *rest) if kind != "tap"
             else (kind, name, members) for kind, name, members, *rest in dac.FLOORPLAN]
    with pytest.raises(RuntimeError, match="mrp: bulk vdd is not the net vddf"):
        floorplan.rows("ht_dac", sizes, moved)


def test_ladder_on_the_rail_well_fails(sizes):
    plain = [(kind, name, members) for kind, name, members, *_ in dac.FLOORPLAN]
    with pytest.raises(RuntimeError, match="bulk vddf is not the net vdd"):
        floorplan.rows("ht_dac", sizes, plain)


def test_nmos_row_naming_a_well_fails(sizes):
    named = [(kind, name, members, "vddf") if name == "n_logic" else (kind, name, members, *rest)
             for kind, name, members, *rest in dac.FLOORPLAN]
    with pytest.raises(RuntimeError, match="row n_logic holds NMOS"):
        floorplan.rows("ht_dac", sizes, named)


def test_framed_row_in_another_well_fails(sizes):
    framed = [(kind, name, [member for member in members if member not in ("mal1", "mal2")], *rest)
              if kind != "tap" else (kind, name, members) for kind, name, members, *rest in dac.FLOORPLAN]
    framed.append(("units", "p_spare", ["mal1", "mal2"], "vddf"))
    with pytest.raises(RuntimeError, match="end dummies of a units row tie to vdd"):
        floorplan.rows("ht_dac", sizes, framed)


def test_wells_of_two_nets_are_drawn_apart(sizes):
    built = floorplan.rows("ht_dac", sizes, dac.FLOORPLAN)
    for each in built:
        if isinstance(each, MosRow):
            each.aside = []  # the capacitor's plates don't bear on the wells
    shapes = {segment.variant: shape(segment.variant) for each in built if isinstance(each, MosRow)
              for segment in each.segments}
    plan = place(Plan(built, shapes))
    assert len(plan.wells) == 2
    (low, high), (bottom, top) = plan.wells
    # the SKY130 nwell spacing between wells of different nets is 1.27 um
    assert bottom - high >= 1270
    filtered = [each.y for each in built if each.kind == "p" and well_of(each) == "vddf"]
    rail = [each.y for each in built if each.kind == "p" and well_of(each) == "vdd"]
    assert all(low < y < high for y in rail) and all(bottom < y < top for y in filtered)


def test_comparator_floorplan_still_builds():
    built = floorplan.rows("ht_comparator", record.load("sky130", "ht_comparator"), comparator.FLOORPLAN)
    assert [each.name for each in built] == [name for _, name, _ in comparator.FLOORPLAN]


# SLOT PITCH
def test_a_narrower_unit_keeps_its_slot_centre(sizes):
    # as the half_2m_width fault plants it
    narrowed = dict(sizes, leg2_upper=replace(sizes["leg2_upper"], w=sizes["leg2_upper"].w / 2))
    ladder = row(floorplan.rows("ht_dac", narrowed, dac.FLOORPLAN), "p_ladder")
    shapes = {segment.variant: shape(segment.variant) for segment in ladder.segments}
    assert len(shapes) == 2
    place(Plan([TapRow("below", "p", "vdd"), ladder, TapRow("above", "p", "vdd")], shapes))
    centres = [origin + (shapes[segment.variant].diff[0] + shapes[segment.variant].diff[2]) / 2
               for origin, segment in zip(ladder.origins, ladder.segments)]
    assert len(set(np.round(np.diff(centres)))) == 1
    assert centres[[segment.label for segment in ladder.segments].index("mu2")] == pytest.approx(0, abs=5)
