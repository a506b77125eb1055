from pathlib import Path

import klayout.db as db
import pytest

from haultrim import cli, guardring

SIDES = ("left", "right", "bottom", "top")
TWO_DEVICES = ((5.0, 5.0), (12.0, 12.0))


# SYNTHETIC LAYOUTS
def draw(path, sides=SIDES, bare=(), devices=TWO_DEVICES, nwell=False, implant=guardring.PSDM, cell="ht_comparator",
         single=()):
    """Ring of p+ tap from 0 to 20 um, 1 um wide, with gates of 0.2 x 1 um at the given corners."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def paint(layer, left, bottom, right, top_edge):
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))

    # ring sides
    rectangles = {
        "left": (0, 0, 1, 20),
        "right": (19, 0, 20, 20),
        "bottom": (0, 0, 20, 1),
        "top": (0, 19, 20, 20),
    }
    for side in sides:
        for layer in (guardring.TAP, implant, guardring.LI):
            paint(layer, *rectangles[side])

    # ring contacts
    for side in sides:
        if side in bare:
            continue
        positions = [10.0] if side in single else [2.0 + step for step in range(17)]
        for position in positions:
            if side in ("left", "right"):
                x, y = rectangles[side][0] + 0.5, position
            else:
                x, y = position, rectangles[side][1] + 0.5
            paint(guardring.LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    if nwell:
        paint(guardring.NWELL, -1, -1, 21, 21)

    # devices
    for x, y in devices:
        paint(guardring.DIFF, x, y, x + 2, y + 1)
        paint(guardring.POLY, x + 0.9, y - 0.2, x + 1.1, y + 1.2)

    layout.write(str(path))
    return path


@pytest.fixture
def gds(tmp_path):
    def make(**options):
        return draw(tmp_path / "ring.gds", **options)
    return make


# PASSING RINGS
def test_closed_ring_passes(gds):
    result = guardring.check(gds())
    assert result.passed, result.report()
    assert result.gates == 2
    assert "(0.000, 0.000) to (20.000, 20.000) um, 2 of 2 gates inside" in result.report()


def test_gate_just_inside_passes(gds):
    result = guardring.check(gds(devices=((0.15, 5.0), (17.85, 17.95))))
    assert result.passed, result.report()


def test_one_contact_per_side_passes(gds):
    result = guardring.check(gds(single=SIDES))
    assert result.passed, result.report()
    assert "licon left 1, right 1, bottom 1, top 1" in result.report()


def test_two_rings_each_around_a_device_pass(tmp_path):
    first = draw(tmp_path / "first.gds", devices=((5.0, 5.0),))
    second = draw(tmp_path / "second.gds", devices=((5.0, 5.0),))
    layout = db.Layout()
    layout.read(str(first))
    shifted = db.Layout()
    shifted.read(str(second))
    top = layout.cell("ht_comparator")
    for index in shifted.layer_indexes():
        info = shifted.get_info(index)
        target = top.shapes(layout.layer(info))
        for shape in shifted.cell("ht_comparator").shapes(index).each():
            target.insert(shape.polygon.moved(30000, 0))
    layout.write(str(tmp_path / "both.gds"))

    result = guardring.check(tmp_path / "both.gds")
    assert result.passed, result.report()
    assert len(result.rings) == 2


# FAILING RINGS
@pytest.mark.parametrize("missing", SIDES)
def test_ring_without_a_side_fails(gds, missing):
    result = guardring.check(gds(sides=[side for side in SIDES if side != missing]))
    assert not result.passed
    assert "ring open" in result.report()
    assert "2 of 2 gates outside every ring" in result.report()


def test_gate_outside_ring_fails(gds):
    result = guardring.check(gds(devices=TWO_DEVICES + ((25.0, 5.0),)))
    assert not result.passed
    assert "1 of 3 gates outside every ring, at (26.000, 5.500) um" in result.report()


def test_gate_over_ring_edge_fails(gds):
    result = guardring.check(gds(devices=((0.05, 5.0), (12.0, 12.0))))
    assert not result.passed
    assert "1 of 2 gates outside" in result.report()


@pytest.mark.parametrize("implant", [guardring.NSDM, guardring.PSDM])
def test_ring_under_nwell_fails(gds, implant):
    result = guardring.check(gds(nwell=True, implant=implant))
    assert not result.passed
    assert "no substrate tap" in result.report()


@pytest.mark.parametrize("side", SIDES)
def test_ring_without_licon_on_a_side_fails(gds, side):
    result = guardring.check(gds(bare=(side,)))
    assert not result.passed
    assert f"ring 1 has no licon on its {side} side" in result.report()


def test_licon_without_li_is_no_contact(tmp_path):
    path = draw(tmp_path / "ring.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.clear_layer(layout.find_layer(*guardring.LI))
    layout.write(str(path))

    result = guardring.check(path)
    assert not result.passed
    assert "no licon on its left and right and bottom and top sides" in result.report()


# BAD INPUTS
def test_missing_file_raises(tmp_path):
    with pytest.raises(RuntimeError, match="no such file"):
        guardring.check(tmp_path / "absent.gds")


def test_text_file_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("ht_comparator\n" * 20)
    with pytest.raises(RuntimeError, match="not a GDS stream"):
        guardring.check(path)


def test_truncated_gds_raises(gds):
    path = gds()
    stream = path.read_bytes()
    path.write_bytes(stream[: len(stream) // 2])
    with pytest.raises(RuntimeError, match="unreadable GDS"):
        guardring.check(path)


def test_wrong_cell_raises(gds):
    with pytest.raises(RuntimeError, match="no cell ht_comparator"):
        guardring.check(gds(cell="ht_dac"))


def test_cell_without_devices_raises(gds):
    with pytest.raises(RuntimeError, match="no gate"):
        guardring.check(gds(devices=()))


# COMMAND LINE
def test_command_exit_codes(gds, tmp_path, capsys):
    assert cli.main(["guardring", str(gds())]) == 0
    assert cli.main(["guardring", str(gds(bare=("top",)))]) == 1
    assert cli.main(["guardring", str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


# DRAWN COMPARATOR
def test_drawn_comparator_passes(tmp_path):
    from haultrim import layout

    written = [Path(path) for path in layout.build("ht_comparator", "sky130", tmp_path)]
    streams = [path for path in written if path.name == "ht_comparator.gds"]
    assert streams, f"no ht_comparator.gds among {written}"
    result = guardring.check(streams[0])
    assert result.passed, result.report()


def test_planted_open_ring_fails(tmp_path):
    import shutil
    import subprocess
    import sys

    from haultrim import ROOT

    copy = tmp_path / "copy"
    for folder in ("haultrim", "sizing", "tests/faults"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patch = copy / "tests/faults/guard_ring_open_top.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    assert ";# ring top" not in (copy / "haultrim/layout/script.py").read_text()

    subprocess.run([sys.executable, "-m", "haultrim.cli", "layout", "ht_comparator", "--out",
                    str(copy / "build/layout")],
                   cwd=copy, check=True, capture_output=True)
    result = guardring.check(copy / "build/layout/sky130/ht_comparator.gds")
    assert not result.passed
    assert "open" in result.report()
