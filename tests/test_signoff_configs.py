import tomllib

import pytest

from haultrim import ROOT


def load(name):
    return tomllib.loads((ROOT / "signoff" / name).read_text())


def test_resistance_configuration_has_the_locked_corners():
    locked = load("trim_sky130.limits.toml")
    resistance = load("trim_sky130_rc.toml")
    assert resistance["corner"] == locked["corner"]
    assert (resistance["kind"], resistance["kit"]) == (locked["kind"], locked["kit"])


def test_resistance_configuration_holds_the_systematic_offset_at_every_corner():
    locked = {row["name"]: row for row in load("trim_sky130.limits.toml")["spec"]}["offset_systematic"]
    row = {row["name"]: row for row in load("trim_sky130_rc.toml")["spec"]}["offset_systematic"]
    assert (row["min"], row["max"], row["corners"]) == (locked["min"], locked["max"], locked["corners"])
    assert "samples" not in row
    cells = load("trim_sky130_rc.toml")["cell"]
    assert [cell["parasitics"] for cell in cells] == ["rc"]


def test_sourced_offset_row_has_the_systematic_offset_limits():
    locked = {row["name"]: row for row in load("trim_sky130.limits.toml")["spec"]}["offset_systematic"]
    row = {row["name"]: row for row in load("trim_sky130.toml")["spec"]}["sourced_offset"]
    assert (row["min"], row["max"], row["corners"]) == (locked["min"], locked["max"], locked["corners"])


def test_crossing_configuration_adds_its_crossings_to_the_signoff_configuration():
    crossing = load("cross_sky130.toml")
    locked = [corner["name"] for corner in load("trim_sky130.limits.toml")["corner"]]
    assert crossing["include"] == "signoff/trim_sky130.toml"
    corners = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"]) for corner in crossing["corner"]}
    assert corners == {"ss_cold": ("ss", 1.62, -40), "ff_hot": ("ff", 1.95, 125)}
    assert not set(corners) & set(locked)
    assert set(crossing) == {"include", "name", "corner", "spec", "bench"}


# The rows that show the loop's residual just past the zero edge: both signs 0.01 steps past it at the locked
# corners, 0.05 steps at the hot crossing, and every target over 40 mismatch samples.
def test_crossing_configuration_holds_the_residual_rows():
    rows = {row["name"]: row for row in load("cross_sky130.toml")["spec"]}
    assert rows["loop_near_edge_error"]["at"] == {"offset_lsb": [-0.01, 0.01]}
    assert rows["loop_near_edge_error"]["corners"] == ["tt", "ss", "ff"]
    assert (rows["loop_edge_error_hot"]["at"], rows["loop_edge_error_hot"]["corners"]) == ({"offset_lsb": -0.05},
                                                                                         ["ff_hot"])
    residual = rows["loop_residual_mc"]
    assert (residual["samples"], residual["max"], residual["corners"]) == (40, 1, ["tt", "ss", "ff"])
    assert all(row["max"] == 1 for row in rows.values())


# The capacitor-corner configurations are run by hand (doc/dac.md, Settling): each corner is a locked ss or ff
# corner with every passive of the kit at one of its two extremes, both extremes at both corners.
@pytest.mark.parametrize("kit, passives, extremes", [("sky130", ("res", "cap"), {"low", "high"}),
                                                      ("sg13g2", ("res", "cap", "hbt"), {"bcs", "wcs"})])
def test_capacitor_corners_are_the_locked_corners_at_both_extremes(kit, passives, extremes):
    config = load(f"caps_{kit}.toml")
    locked = {corner["name"]: corner for corner in load(f"trim_{kit}.limits.toml")["corner"]}
    assert config["include"] == f"signoff/trim_{kit}.toml"
    seen = set()
    for corner in config["corner"]:
        base = locked[corner["process"]]
        assert (corner["vdd"], corner["temp"]) == (base["vdd"], base["temp"])
        values = {corner[name] for name in passives}
        assert len(values) == 1 and values <= extremes
        seen.add((corner["process"], values.pop()))
    assert seen == {(process, extreme) for process in ("ss", "ff") for extreme in extremes}
