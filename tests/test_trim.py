import re

import klayout.db as db
import pytest

from haultrim import cli, kits, netlist
from haultrim.layout import trim

PORTS = ["vdd", "vss", "clk", "inp", "inn", "out", "b3", "b2", "b1", "b0", "iref", "iout"]
LAYERS = kits.get("sky130").drawn().layers


def subcircuit(text, name):
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert match, f"no .subckt {name}"
    return match[1].split(), [line for line in match[2].splitlines() if line.strip()]


# NETLIST
@pytest.mark.parametrize("kit", kits.names())
def test_netlist_has_the_ports_in_order_and_one_instance_of_each_leaf(kit):
    text = netlist.block(kit, "ht_trim")
    ports, lines = subcircuit(text, "ht_trim")
    assert ports == PORTS
    assert [line.split()[-1] for line in lines] == ["ht_comparator", "ht_dac"]
    assert lines == ["xcomparator vdd vss clk inp inn out ht_comparator", "xdac vdd vss b3 b2 b1 b0 iref iout ht_dac"]


@pytest.mark.parametrize("kit", kits.names())
def test_netlist_holds_both_leaves_without_m_or_ideal_elements(kit):
    text = netlist.block(kit, "ht_trim")
    for leaf in ("ht_comparator", "ht_dac"):
        assert subcircuit(text, leaf)[0] == netlist.PORTS[leaf]
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    assert not re.search(r"(?im)^[rcleghfvi]", text)


def test_netlist_written_by_the_command(tmp_path):
    assert cli.main(["netlist", "ht_trim", "--kit", "sky130", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "sky130" / "ht_trim.spice").read_text() == netlist.block("sky130", "ht_trim")


# SYNTHETIC LEAVES
def leaf(name, width, ports, metal2=()):
    boxes = {port: (-3000, 1000 + 1000 * index, -2400, 1280 + 1000 * index) for index, port in enumerate(ports)}
    return trim.Leaf(name, f"x{name}", (-width // 2, -500, width // 2, 30000), boxes,
                     db.Region([db.Box(*box) for box in metal2]))


def test_script_labels_every_port_over_its_leaf():
    leaves = [leaf("ht_comparator", 20000, netlist.PORTS["ht_comparator"]),
              leaf("ht_dac", 30000, netlist.PORTS["ht_dac"])]
    trim.arrange(leaves)
    tcl = trim.text("ht_trim", leaves, trim.straps(leaves))
    labelled = re.findall(r"(?m)^pin (\S+) metal2 (.*)$", tcl)
    assert [name for name, _ in labelled] == PORTS
    for name, box in labelled:
        owner = next(each for each in leaves if name in each.ports)
        assert box == " ".join(trim.script.um(value) for value in owner.moved(owner.ports[name]))


def test_leaves_keep_their_distance_and_straps_reach_both():
    leaves = [leaf("ht_comparator", 20000, netlist.PORTS["ht_comparator"]),
              leaf("ht_dac", 30000, netlist.PORTS["ht_dac"])]
    trim.arrange(leaves)
    assert leaves[1].placed[0] - leaves[0].placed[2] >= trim.LEAF_CLEAR
    wires = trim.straps(leaves)
    for net in trim.SUPPLIES:
        metal2 = [wire.box for wire in wires if wire.net == net and wire.layer == "m2"]
        assert any(box[0] <= leaves[0].moved(leaves[0].ports[net])[0] for box in metal2)
        assert any(box[2] >= leaves[1].moved(leaves[1].ports[net])[2] for box in metal2)


def test_leaves_closer_than_the_nwell_spacing_fail(monkeypatch):
    monkeypatch.setattr(trim, "COLUMN", 100)
    monkeypatch.setattr(trim, "COLUMN_SPACE", 300)
    leaves = [leaf("ht_comparator", 20000, netlist.PORTS["ht_comparator"]),
              leaf("ht_dac", 30000, netlist.PORTS["ht_dac"])]
    with pytest.raises(RuntimeError, match="ht_comparator and ht_dac come within 1270 nm"):
        trim.arrange(leaves)


def test_strap_over_other_metal2_fails():
    blocking = [(0, 1000, 280, 1280)]  # across the vdd track of the comparator, on its way to the channel
    leaves = [leaf("ht_comparator", 20000, netlist.PORTS["ht_comparator"], blocking),
              leaf("ht_dac", 30000, netlist.PORTS["ht_dac"])]
    trim.arrange(leaves)
    with pytest.raises(RuntimeError, match="strap of vdd passes within 140 nm of other metal2 in ht_comparator"):
        trim.straps(leaves)


# BUILD
def test_missing_leaf_layout_fails(tmp_path, capsys):
    with pytest.raises(RuntimeError, match="layout of leaf ht_comparator is missing"):
        trim.build("ht_trim", "sky130", tmp_path)
    assert cli.main(["layout", "ht_trim", "--kit", "sky130", "--out", str(tmp_path)]) == 2
    assert "must be built first" in capsys.readouterr().err


def test_drawn_block_labels_every_port_in_its_top_cell(tmp_path):
    from haultrim import layout

    for name in ("ht_comparator", "ht_dac", "ht_trim"):
        layout.build(name, "sky130", tmp_path)
    drawn = db.Layout()
    drawn.read(str(tmp_path / "ht_trim.gds"))
    top = drawn.cell("ht_trim")
    texts = db.Texts(top.shapes(drawn.find_layer(*LAYERS["met2_label"])))
    assert sorted(text.string for text in texts.each()) == sorted(PORTS)

    placed = {drawn.cell(each.cell_index).name: each for each in top.each_inst()}
    assert sorted(placed) == ["ht_comparator", "ht_dac"]
    gap = placed["ht_dac"].bbox().left - placed["ht_comparator"].bbox().right
    assert gap * drawn.dbu * 1000 >= trim.LEAF_CLEAR

    # Both leaves tap the substrate, so LVS would join their vss without the strap.
    for net in trim.SUPPLIES:
        pins = []
        for name, instance in placed.items():
            own = trim.read(tmp_path, name, f"x{name}", LAYERS).ports[net]
            pins.append(db.Box(*own).transformed(instance.trans))
        assert not joined(drawn, top, pins[0]).interacting(db.Region(pins[1])).is_empty(), f"{net} straps are open"


def joined(drawn, top, pin):
    """The metal2 reached from a pin through via2 and metal3."""
    metal2, via2, metal3 = (db.Region(top.begin_shapes_rec(drawn.find_layer(*LAYERS[name]))).merged()
                            for name in ("met2", "via2", "met3"))
    found = metal2.interacting(db.Region(pin))
    while True:
        more = (found + metal2.interacting(via2.interacting(metal3.interacting(via2.interacting(found))))).merged()
        if more.count() == found.count() and (more ^ found).is_empty():
            return found
        found = more
