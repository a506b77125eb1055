import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from haultrim import ROOT, cli, handcheck, kits, spice
from haultrim.characterise import TableError, thermal_voltage
from haultrim.handcheck import BANDS, OVERDRIVE, POINTS, QUANTITIES, UNDERDRIVE, HandCheckError, Point
from haultrim.lookup import Table

TABLES = ROOT / "build" / "tables"
COARSE = Path(__file__).parent / "cases" / "sky130_nfet_01v8_tt_coarse.npz"
DEVICES = [(kit, device) for kit in kits.names() for device in kits.get(kit).devices]
PMOS = [(kit, device) for kit, device in DEVICES if kits.get(kit).device(device).polarity == "p"]


@pytest.fixture(scope="module")
def outputs():
    return {kit: handcheck.operating_points(kit) for kit in kits.names()}


@pytest.fixture(scope="module")
def figures(outputs):
    return {kit: handcheck.hand(kit, outputs[kit]) for kit in kits.names()}


def real_table(kit, device):
    return Table.load(handcheck.table_path(TABLES, kit, device))


def by_name(points):
    return {point.name: point for point in points}


# TABLES AGAINST THE HAND CALCULATION

@pytest.mark.parametrize("name", POINTS)
@pytest.mark.parametrize("kit, device", DEVICES)
def test_table_lies_inside_its_band(figures, kit, device, name):
    point = by_name(handcheck.compare(figures[kit][device], real_table(kit, device)))[name]
    for quantity in QUANTITIES:
        assert point.passed(quantity), (f"{quantity}: table {point.table[quantity]:.4g}, "
                                        f"hand {point.hand[quantity]:.4g}, ratio {point.ratio(quantity):.3f} "
                                        f"outside {BANDS[name, quantity]}")


@pytest.mark.parametrize("kit, device", DEVICES)
def test_points_sit_where_the_hand_model_holds(figures, kit, device):
    found = figures[kit][device]
    strong, weak = found.points["strong"], found.points["weak"]
    assert strong[0] - found.vt == pytest.approx(OVERDRIVE, abs=1e-5)
    assert strong[1] == pytest.approx(2 / OVERDRIVE, rel=1e-4)
    assert found.vt - weak[0] == pytest.approx(UNDERDRIVE, abs=1e-5)
    assert 1 < found.n < 3 and found.mu_cox > 0


# PLANTED TABLES
# Each change below is a deliberate test bug, applied to a copy of the real table in tmp_path.

def shift_gm_id(table, columns):
    table["gm_id"] = np.roll(table["gm_id"], columns, axis=1)
    edge = slice(None, columns) if columns > 0 else slice(columns, None)
    table["gm_id"][:, edge] = table["gm_id"][:, columns if columns > 0 else columns - 1][:, None]


PLANTED = {
    "id_w doubled": (lambda table: table.update(id_w=table["id_w"] * 2), POINTS),
    "id_w halved": (lambda table: table.update(id_w=table["id_w"] / 2), POINTS),
    "gm_id halved": (lambda table: table.update(gm_id=table["gm_id"] / 2), POINTS),
    "vgs 100 mV high": (lambda table: table.update(vgs=table["vgs"] + 0.1), POINTS),
    "vgs 100 mV low": (lambda table: table.update(vgs=table["vgs"] - 0.1), POINTS),
    # gm/ID hardly moves over 100 mV deep in weak inversion, so only the strong point must catch these two
    "gm_id 100 mV high": (lambda table: shift_gm_id(table, 10), ("strong",)),
    "gm_id 100 mV low": (lambda table: shift_gm_id(table, -10), ("strong",)),
}


def plant(tmp_path, kit, device, change):
    with np.load(handcheck.table_path(TABLES, kit, device)) as stored:
        table = {key: stored[key].copy() for key in stored.files}
    change(table)
    path = handcheck.table_path(tmp_path, kit, device)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **table)
    return path


@pytest.mark.parametrize("planted", PLANTED)
@pytest.mark.parametrize("kit, device", DEVICES)
def test_planted_table_fails(figures, tmp_path, kit, device, planted):
    change, failing = PLANTED[planted]
    points = by_name(handcheck.compare(figures[kit][device], Table.load(plant(tmp_path, kit, device, change))))
    assert not handcheck.passed(list(points.values()))
    assert [name for name in failing if points[name].passed()] == []


def test_doubled_gm_id_is_refused_when_loaded(tmp_path):
    path = plant(tmp_path, "sky130", "nfet_01v8", lambda table: table.update(gm_id=table["gm_id"] * 2))
    with pytest.raises(TableError, match="above 1/UT"):
        Table.load(path)


@pytest.mark.parametrize("kit, device", PMOS)
def test_pmos_read_against_gate_voltage_fails(figures, kit, device):
    # deliberate test bug: the quantities at VSG are filed under VG = VDD - VSG, as if the source sat at VDD and
    # the sweep ran on the gate's node voltage. Table.load refuses such a file, so the copy is made in memory.
    table = real_table(kit, device)
    mirrored = dataclasses.replace(table, data={key: values[:, ::-1] for key, values in table.data.items()})
    for point in handcheck.compare(figures[kit][device], mirrored):
        assert not point.passed()


def test_coarse_table_without_the_length_raises(figures):
    with pytest.raises(TableError, match="L = 1 lies outside"):
        handcheck.compare(figures["sky130"]["nfet_01v8"], Table.load(COARSE))


def test_table_of_another_corner_raises(figures):
    with pytest.raises(HandCheckError, match="corner = ss"):
        handcheck.compare(figures["sky130"]["nfet_01v8"], Table.load(TABLES / "sky130" / "nfet_01v8_ss.npz"))


def test_table_of_another_device_raises(figures):
    with pytest.raises(HandCheckError, match="device = pfet_01v8"):
        handcheck.compare(figures["sky130"]["nfet_01v8"], real_table("sky130", "pfet_01v8"))


# BAND EDGES

def point_at(name, quantity, ratio):
    """A point whose other quantity sits in the middle of its band."""
    other = next(entry for entry in QUANTITIES if entry != quantity)
    table = {quantity: ratio, other: sum(BANDS[name, other]) / 2}
    return Point("sky130", "nfet_01v8", name, 0.5, table, {"gm_id": 1.0, "id_w": 1.0})


@pytest.mark.parametrize("name, quantity", list(BANDS))
def test_band_edges(name, quantity):
    low, high = BANDS[name, quantity]
    assert not point_at(name, quantity, low * (1 - 1e-6)).passed()
    assert point_at(name, quantity, low * (1 + 1e-6)).passed()
    assert point_at(name, quantity, high * (1 - 1e-6)).passed()
    assert not point_at(name, quantity, high * (1 + 1e-6)).passed()
    assert not point_at(name, quantity, math.nan).passed()


def test_one_failing_point_fails_the_set_in_either_order():
    good, bad = point_at("weak", "gm_id", 1.0), point_at("weak", "gm_id", 2.0)
    assert handcheck.passed([good, good])
    assert not handcheck.passed([good, bad]) and not handcheck.passed([bad, good])
    assert not handcheck.passed([])


@pytest.mark.parametrize("name, quantity", list(BANDS))
def test_factor_of_two_lies_outside_every_band(name, quantity):
    assert not point_at(name, quantity, 2.0).passed()
    assert not point_at(name, quantity, 0.5).passed()


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("kind", ["missing", "garbled"])
def test_unreadable_table_raises(tmp_path, kind):
    if kind == "garbled":
        path = handcheck.table_path(tmp_path, "sg13g2", "sg13_lv_nmos")
        path.parent.mkdir(parents=True)
        path.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        handcheck.check("sg13g2", tmp_path)


def without(output, name):
    return "\n".join(line for line in output.splitlines() if not line.startswith(f"{name} ="))


@pytest.mark.parametrize("name", ["vt1", "vt2", "low_id1", "high_vgs2", "fit_id1", "strong_id2"])
def test_op_output_without_a_value_raises(outputs, name):
    with pytest.raises(HandCheckError, match=f"no {name}"):
        handcheck.hand("sg13g2", without(outputs["sg13g2"], name))


def test_empty_op_output_raises():
    with pytest.raises(HandCheckError, match="no vt1"):
        handcheck.hand("sg13g2", "")


@pytest.mark.parametrize("line, error", [("vt1 = 0.2x7", spice.SpiceError), ("vt1 = nan", spice.SpiceError),
                                         ("vt1 = 1.3", HandCheckError), ("vt1 = 0", HandCheckError),
                                         ("low_id1 = 1e-3", HandCheckError), ("high_vgs1 = 0.05", HandCheckError),
                                         ("fit_id1 = 1", HandCheckError), ("fit_vgs1 = 1.1", HandCheckError)])
def test_garbled_op_output_raises(outputs, line, error):
    name = line.split()[0]
    with pytest.raises(error):
        handcheck.hand("sg13g2", without(outputs["sg13g2"], name) + "\n" + line + "\n")


# The strong point's hand current is the square law carried from the fit point, not the .op current there.
def test_strong_current_follows_the_square_law_from_the_fit_point(outputs):
    found = spice.values(outputs["sg13g2"])
    figures = handcheck.hand("sg13g2", outputs["sg13g2"])["sg13_lv_nmos"]
    vt = found["vt1"]
    by_hand = found["fit_id1"] * ((found["strong_vgs1"] - vt) / (found["fit_vgs1"] - vt)) ** 2 / handcheck.WIDTH
    assert figures.points["strong"][2] == pytest.approx(by_hand, rel=1e-9)
    assert figures.points["strong"][2] != pytest.approx(found["strong_id1"] / handcheck.WIDTH, rel=1e-3)


def test_slope_steeper_than_the_thermal_limit_raises(outputs):
    found = spice.values(outputs["sg13g2"])
    thermal = thermal_voltage(kits.get("sg13g2").nominal().temp)
    steep = found["low_id1"] * math.exp(1.05 * (found["high_vgs1"] - found["low_vgs1"]) / thermal)
    with pytest.raises(HandCheckError, match="below 1"):
        handcheck.hand("sg13g2", without(outputs["sg13g2"], "high_id1") + f"\nhigh_id1 = {steep:.6e}\n")


def test_ngspice_error_raises(monkeypatch):
    broken = {"sg13_lv_nmos": kits.Device("n", "sg13_lv_nofet", 2.0e-6, 0.9)}
    monkeypatch.setitem(kits.KITS, "sg13g2", dataclasses.replace(kits.get("sg13g2"), devices=broken))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        handcheck.operating_points("sg13g2")


# COMMAND LINE

def test_command_passes_on_the_real_tables(capsys):
    assert cli.main(["handcheck", "--kit", "sg13g2"]) == 0
    assert "| sg13g2 | sg13_lv_pmos | weak |" in capsys.readouterr().out


def test_command_fails_on_a_planted_table(tmp_path, capsys):
    for device in kits.get("sg13g2").devices:
        plant(tmp_path, "sg13g2", device, lambda table: None)
    plant(tmp_path, "sg13g2", "sg13_lv_pmos", PLANTED["id_w doubled"][0])
    assert cli.main(["handcheck", "--kit", "sg13g2", "--tables", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_command_without_tables_fails(tmp_path, capsys):
    assert cli.main(["handcheck", "--kit", "sg13g2", "--tables", str(tmp_path)]) == 2
    assert "sg13_lv_nmos_tt.npz: not a readable table" in capsys.readouterr().err
