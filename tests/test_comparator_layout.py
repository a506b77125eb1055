from dataclasses import replace

import pytest

from haultrim import record
from haultrim.layout import comparator, floorplan
from haultrim.layout.routing import MosRow, Plan, place
from shapes import shape

PARTNER = {net: other for first, second in comparator.PAIRS for net, other in ((first, second), (second, first))}


@pytest.fixture(scope="module")
def sizes():
    return record.load("sky130", "ht_comparator")


def planned(sizes, twins=comparator.TWINS, even_stubs=comparator.EVEN_STUBS):
    built = floorplan.rows("ht_comparator", sizes, comparator.FLOORPLAN)
    shapes = {segment.variant: shape(segment.variant)
              for each in built if isinstance(each, MosRow) for segment in each.segments}
    return place(Plan(built, shapes, comparator.PAIRS, comparator.CENTRE, "vss", twins=twins,
                      even_stubs=even_stubs))


def stub_lengths(plan):
    """(channel, net) to the lengths of the stubs that end on a track of a paired net. qb has one gate more than
    q, the output buffer's, so the lengths are compared as sets."""
    lengths = {}
    for track in plan.tracks:
        if track.net not in PARTNER:
            continue
        for x in track.pins:
            stub = next(stub for stub in plan.stubs if stub.x == x and stub.bottom <= track.y <= stub.top)
            lengths.setdefault((track.channel, track.net), []).append(stub.top - stub.bottom)
    return {key: sorted(set(values)) for key, values in lengths.items()}


def uneven(plan):
    """Channels in which a net's stubs differ in length from its partner's."""
    lengths = stub_lengths(plan)
    return [key for key, values in lengths.items() if lengths.get((key[0], PARTNER[key[1]])) != values]


def faced(plan):
    """Spines whose mirror image holds neither their own net nor its partner."""
    spines = plan.spine_list()
    at = {}
    for net, x in spines:
        at.setdefault(x, []).append(net)
    return [(net, x) for net, x in spines if PARTNER.get(net, net) not in at.get(-x, [])]


def input_row(built):
    return next(each for each in built if each.name == "n_input")


def test_input_units_are_abba_then_baab(sizes):
    labels = [segment.label for segment in input_row(floorplan.rows("ht_comparator", sizes,
                                                                    comparator.FLOORPLAN)).segments]
    assert labels[1:-1] == ["minp_0", "minn_0", "minn_1", "minp_1", "minn_2", "minp_2", "minp_3", "minn_3"]


def test_input_row_is_common_centroid_and_each_unit_faces_its_partner(sizes):
    plan = planned(sizes)
    row = input_row(plan.rows)
    centres = {}
    for origin, segment in zip(row.origins, row.segments):
        centre = origin + (plan.shapes[segment.variant].diff[0] + plan.shapes[segment.variant].diff[2]) / 2
        if not segment.label.endswith(("dummy_left", "dummy_right")):
            centres[segment.label] = centre
    inp = [x for label, x in centres.items() if label.startswith("minp")]
    inn = [x for label, x in centres.items() if label.startswith("minn")]
    assert sum(inp) / len(inp) == pytest.approx(sum(inn) / len(inn), abs=5)
    assert sorted(round(x) for x in inp) == sorted(round(-x) for x in inn)


def test_swapped_row_with_two_units_of_each_fails(sizes):
    fewer = dict(sizes, in_p=replace(sizes["in_p"], units=2), in_n=replace(sizes["in_n"], units=2))
    with pytest.raises(RuntimeError, match="multiple of four units"):
        floorplan.rows("ht_comparator", fewer, comparator.FLOORPLAN)


def test_every_spine_faces_its_own_net_or_its_partner(sizes):
    plan = planned(sizes)
    assert plan.mirrors, "no net took a second spine"
    assert faced(plan) == []
    assert plan.spines["tail"] == 0


def test_without_twin_spines_some_spine_faces_another_net(sizes):
    assert faced(planned(sizes, twins=False)) != []


def test_a_twin_net_track_reaches_both_spines(sizes):
    plan = planned(sizes)
    for track in plan.tracks:
        if track.net in plan.mirrors:
            assert track.left < plan.spines[track.net] and plan.mirrors[track.net] < track.right


def test_stubs_of_both_nets_of_a_pair_are_equally_long(sizes):
    plan = planned(sizes)
    assert {net for _, net in stub_lengths(plan)} == set(PARTNER)
    assert uneven(plan) == []


def test_without_even_stubs_the_outer_net_has_the_longer_stubs(sizes):
    assert uneven(planned(sizes, even_stubs=False)) != []
