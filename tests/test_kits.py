import re
import subprocess

import pytest

from haultrim import ROOT, characterise, cli, kits, layout, netlist
from haultrim.layout import magic


# REGISTRY
def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'; haultrim knows sky130, sg13g2"):
        kits.get("nokit")


def test_every_kit_has_an_n_and_a_p_device_and_starts_its_lengths_at_the_minimum():
    for name in kits.names():
        kit = kits.get(name)
        assert sorted(device.polarity for device in kit.devices.values()) == ["n", "p"]
        assert kit.lengths[0] == kit.minimum_length and list(kit.lengths) == sorted(kit.lengths)


def test_instance_syntax_of_each_kit():
    assert kits.get("sky130").size(2, 0.5) == "W=2 L=0.5 nf=1"
    assert kits.get("sg13g2").size(2, 0.5) == "w=2u l=0.5u ng=1"


def test_nominal_supply_is_the_locked_tt_corner():
    assert (kits.get("sky130").nominal().vdd, kits.get("sg13g2").nominal().vdd) == (1.8, 1.2)


# PDK_ROOT
def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        kits.get("sky130").path()


def test_pdk_root_without_the_kit_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kits.KitError, match="holds no ihp-sg13g2 for kit sg13g2"):
        kits.get("sg13g2").models("tt")


def test_magic_without_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    script = tmp_path / "empty.tcl"
    script.write_text(magic.wrap(""))
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        magic.run("sky130", script, tmp_path)
    assert not (tmp_path / "empty.log").exists()


# LAYOUT
def test_kit_without_a_generator_is_not_drawn(tmp_path):
    with pytest.raises(kits.KitError, match="no layout generator for kit 'sg13g2'"):
        layout.build("ht_comparator", "sg13g2", tmp_path)
    assert not list(tmp_path.iterdir())


def test_command_line_names_the_kit_without_a_generator(tmp_path, capsys):
    assert cli.main(["layout", "ht_comparator", "--kit", "sg13g2", "--out", str(tmp_path)]) == 2
    assert "no layout generator for kit 'sg13g2'" in capsys.readouterr().err


# COMMAND LINE
@pytest.mark.parametrize("command", [["netlist", "ht_comparator"], ["layout", "ht_comparator"], ["characterise"],
                                     ["matching"]])
def test_unknown_kit_is_refused_by_the_command_line(command, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main([*command, "--kit", "nokit"])
    assert stop.value.code == 2
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


def test_unknown_kit_is_refused_by_the_table_command(capsys):
    with pytest.raises(SystemExit) as stop:
        characterise.main(["--kit", "nokit"])
    assert stop.value.code == 2
    assert "invalid choice: 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("command", ["netlist", "layout", "characterise", "matching"])
def test_help_lists_the_kits(command, capsys):
    with pytest.raises(SystemExit):
        cli.main([command, "--help"])
    assert "{sky130,sg13g2}" in capsys.readouterr().out


# MAKEFILE
def test_makefile_builds_every_sized_cell_and_draws_only_kits_with_a_generator():
    done = subprocess.run(["make", "-n", "-B", "-p", "netlists", "layout"], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    targets = set(re.findall(r"(?m)^(build/(?:netlists|layout)/[^%:\s]+):", done.stdout))
    records = sorted(ROOT.glob("sizing/*/*.toml"))
    assert records
    expected = {f"build/netlists/{path.parent.name}/{path.stem}.spice" for path in records}
    expected |= {f"build/layout/{path.parent.name}/{path.stem}.gds" for path in records
                 if path.parent.name in kits.drawn_names()}
    expected |= {f"build/netlists/{kit}/{block}.spice" for kit in kits.names() for block in netlist.BLOCKS}
    expected |= {f"build/layout/{kit}/{block}.gds" for kit in kits.drawn_names() for block in netlist.BLOCKS}
    assert targets == expected
    assert "build/netlists/sky130/ht_comparator.spice" in targets and "build/layout/sky130/ht_comparator.gds" in targets
    assert "haultrim.cli layout ht_comparator --kit sky130 --out build/layout" in done.stdout
