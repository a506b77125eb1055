import pytest

from haultrim import kits, spice


def test_values_reads_printed_numbers():
    assert spice.values("i(vd) = -6.34e-05\n@m.xm[gm] = 1.5E-3\n") == {"i(vd)": -6.34e-05, "@m.xm[gm]": 1.5e-3}


@pytest.mark.parametrize("line", ["gm = nan", "gm = 1.2.3", "gm = failed"])
def test_values_refuses_what_is_not_a_number(line):
    with pytest.raises(spice.SpiceError):
        spice.values(f"id = 1e-6\n{line}\n")


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        spice.run("nokit", "* nothing\n.end\n")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        spice.run("sky130", "* nothing\n.end\n")


def test_ngspice_error_fails():
    deck = "* bad\n" + "\n".join(kits.get("sg13g2").models("tt")) + "\nxm d g 0 0 no_such_model w=1u l=1u\n.op\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run("sg13g2", deck)


def test_corners_are_the_locked_ones():
    assert [(corner.name, corner.vdd, corner.temp) for corner in kits.get("sg13g2").corners()] == [("tt", 1.2, 27),
                                                                                                   ("ss", 1.08, 125),
                                                                                                   ("ff", 1.32, -40)]
