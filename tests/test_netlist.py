import re

import pytest

from haultrim import kits, netlist, record


@pytest.mark.parametrize("kit", kits.names())
def test_every_topology_role_is_sized(kit):
    devices = record.load(kit, "ht_comparator")
    roles = {row[1] for row in netlist.COMPARATOR}
    assert roles == set(devices)


def test_units_are_repeated_instances_without_m():
    text = netlist.spice("sky130", "ht_comparator", record.load("sky130", "ht_comparator"))
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    inputs = re.findall(r"(?m)^xminp_\d+ fn inp tail vss", text)
    assert len(inputs) == record.load("sky130", "ht_comparator")["in_p"].units == 4


def test_input_pair_is_balanced():
    devices = record.load("sky130", "ht_comparator")
    assert devices["in_p"] == record.Device("in_p", **{k: v for k, v in vars(devices["in_n"]).items() if k != "role"})


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        record.load("nokit", "ht_comparator")


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="missing"):
        record.load("sky130", "ht_comparator", tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text('kit = "sky130"\n[device.in_p\nw = ')
    with pytest.raises(record.RecordError, match="not TOML"):
        record.load("sky130", "ht_comparator", path)


@pytest.mark.parametrize("entry", ['type = "n"\nw = 0\nl = 0.5', 'type = "x"\nw = 1\nl = 0.5', 'type = "n"\nl = 0.5'])
def test_impossible_device_fails(tmp_path, entry):
    path = tmp_path / "bad.toml"
    path.write_text(f'kit = "sky130"\n[device.in_p]\n{entry}\n')
    with pytest.raises(record.RecordError, match="in_p"):
        record.load("sky130", "ht_comparator", path)


def test_record_of_another_kit_fails(tmp_path):
    path = tmp_path / "other.toml"
    path.write_text('kit = "nokit"\n')
    with pytest.raises(record.RecordError, match="not 'sky130'"):
        record.load("sky130", "ht_comparator", path)
