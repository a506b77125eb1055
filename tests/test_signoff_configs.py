import tomllib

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
