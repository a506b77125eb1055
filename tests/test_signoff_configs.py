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


def test_crossing_configuration_adds_slow_cold_to_the_signoff_configuration():
    crossing = load("cross_sky130.toml")
    locked = [corner["name"] for corner in load("trim_sky130.limits.toml")["corner"]]
    assert crossing["include"] == "signoff/trim_sky130.toml"
    assert [corner["name"] for corner in crossing["corner"]] == ["ss_cold"]
    corner = crossing["corner"][0]
    assert (corner["process"], corner["vdd"], corner["temp"]) == ("ss", 1.62, -40)
    assert corner["name"] not in locked
    assert set(crossing) == {"include", "name", "corner"}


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
