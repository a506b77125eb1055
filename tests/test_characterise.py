import dataclasses
from pathlib import Path

import numpy as np
import pytest

from haultrim import cli, kits, spice
from haultrim.characterise import TableError, build, check, measure, thermal_voltage, write

FIXTURE = Path(__file__).parent / "cases" / "sky130_nfet_01v8_tt_coarse.npz"


def fixture_table():
    with np.load(FIXTURE) as stored:
        return {key: stored[key].copy() for key in stored.files}


def corner(kit, name="tt"):
    return next(entry for entry in kits.get(kit).corners() if entry.name == name)


def direct_op(kit, device, vgs, vds, length, width=5.0):
    """ID and gm of one device at one bias, from its own .op."""
    entry = kits.get(kit)
    model = entry.device(device).model
    sign = 1 if entry.device(device).polarity == "n" else -1
    tt = corner(kit)
    line = f"xm1 d g 0 0 {model} {entry.size(width, length)}"
    probe = entry.probe.format(instance="xm1", model=model) + "[gm]"
    deck = "\n".join([
        "* one device at one bias",
        *entry.models(tt.process),
        f".temp {tt.temp:g}",
        line,
        f"vg g 0 {sign * vgs:g}",
        f"vd d 0 {sign * vds:g}",
        ".control",
        f"save vd#branch {probe}",
        "op",
        f"print vd#branch {probe}",
        ".endc",
        ".end",
    ]) + "\n"
    found = spice.values(spice.run(kit, deck))
    return abs(found["vd#branch"]), abs(found[probe.lower()])


# AGAINST NGSPICE

@pytest.mark.parametrize("kit, device", [("sky130", "nfet_01v8"), ("sg13g2", "sg13_lv_pmos")])
def test_table_matches_direct_op(kit, device):
    tt = corner(kit)
    table = measure(kit, device, tt, lengths=(0.5, 1.0), step=0.05)
    column = int(np.argmin(np.abs(table["vgs"] - 0.6 * tt.vdd)))
    vgs = table["vgs"][column]
    drain, gm = direct_op(kit, device, vgs, tt.vdd / 2, 0.5)
    assert table["id_w"][0, column] * table["w"] == pytest.approx(drain, rel=0.02)
    assert table["gm_id"][0, column] * table["id_w"][0, column] * table["w"] == pytest.approx(gm, rel=0.02)


def test_gm_id_peak_lies_between_half_and_full_inverse_thermal_voltage():
    for table in (fixture_table(), measure("sg13g2", "sg13_lv_nmos", corner("sg13g2", "ff"), lengths=(0.13, 1.0))):
        inverse = 1 / thermal_voltage(float(table["temp"]))
        peaks = table["gm_id"].max(axis=1)
        assert np.all(peaks > inverse / 2) and np.all(peaks < inverse)


def test_build_writes_every_table_with_its_conditions(tmp_path, capsys):
    written = build("sg13g2", tmp_path)
    assert sorted(path.name for path in written) == sorted(
        f"{device}_{entry.name}.npz" for device in kits.get("sg13g2").devices for entry in kits.get("sg13g2").corners())
    assert "run 6 of 6" in capsys.readouterr().err
    with np.load(tmp_path / "sg13g2" / "sg13_lv_pmos_ss.npz") as table:
        assert (str(table["kit"]), str(table["device"]), str(table["corner"])) == ("sg13g2", "sg13_lv_pmos", "ss")
        assert float(table["vdd"]) == 1.08 and float(table["temp"]) == 125 and float(table["w"]) == 5.0
        assert table["lengths"][0] == kits.get("sg13g2").minimum_length and table["lengths"][-1] == 4.0
        assert len(table["lengths"]) >= 8 and np.max(np.diff(table["vgs"])) <= 0.01 + 1e-12


# TABLE CHECK

def test_fixture_passes_the_check():
    check(fixture_table())


def above_threshold(table):
    row = 1
    column = int(np.argmax(table["vgs"] > table["vt"][row, 0] + 0.2))
    return row, column


def just_past(table, name):
    row, column = above_threshold(table)
    limit = 1 / thermal_voltage(float(table["temp"]))
    if name == "gm_id_high":
        table["gm_id"][row, 2] = limit * 1.0001
    elif name == "vt_high":
        table["vt"][row, column] = float(table["vdd"])
    elif name == "vt_low":
        table["vt"][row, column] = 0.0
    elif name == "cgd_high":
        table["cgd_w"][row, column] = table["cgg_w"][row, column] * 1.0001
    elif name == "cgd_low":
        table["cgd_w"][row, column] = -0.0501 * table["cgg_w"][row, column]
    elif name == "id_flat":
        table["id_w"][row, column] = table["id_w"][row, column - 1]
    else:
        table[name][row, column] = 0.0
    return table


@pytest.mark.parametrize("name", ["id_w", "gm_id", "gm_id_high", "gm_gds", "cgg_w", "cgd_low", "cgd_high", "ft",
                                  "vt_low", "vt_high", "id_flat"])
def test_value_just_past_a_bound_is_rejected(name):
    with pytest.raises(TableError):
        check(just_past(fixture_table(), name))


def test_value_just_inside_the_gm_id_bound_passes():
    table = fixture_table()
    table["gm_id"][1, 2] = 0.9999 / thermal_voltage(float(table["temp"]))
    check(table)


def test_missing_nan_and_misshapen_quantities_are_rejected():
    table = fixture_table()
    del table["cgg_w"]
    with pytest.raises(TableError, match="cgg_w is missing"):
        check(table)
    table = fixture_table()
    table["ft"][0, 5] = np.nan
    with pytest.raises(TableError, match="ft has NaN"):
        check(table)
    table = fixture_table()
    table["vt"] = table["vt"][:, :-1]
    with pytest.raises(TableError, match="vt has shape"):
        check(table)


def test_rejected_table_leaves_no_file(tmp_path):
    path = tmp_path / "table.npz"
    with pytest.raises(TableError):
        write(just_past(fixture_table(), "gm_id_high"), path)
    assert list(tmp_path.iterdir()) == []


# ERRORS

def test_missing_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        build("sky130", tmp_path)


def test_unknown_kit(tmp_path):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        build("nokit", tmp_path)


def test_ngspice_failure_stops_the_build(monkeypatch, tmp_path):
    broken = {"sg13_lv_nmos": kits.Device("n", "sg13_lv_nofet", 2.0e-6, 0.9)}
    monkeypatch.setitem(kits.KITS, "sg13g2", dataclasses.replace(kits.get("sg13g2"), devices=broken))
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        build("sg13g2", tmp_path)
    assert not list(tmp_path.rglob("*.npz"))


# COMMAND LINE

def test_plots_without_tables_fail(tmp_path, capsys):
    assert cli.main(["characterise", "--plots", "--out", str(tmp_path)]) == 2
    assert "nfet_01v8_tt.npz: not a readable table" in capsys.readouterr().err
