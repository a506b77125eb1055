import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from haultrim.characterise import TableError
from haultrim import lookup
from haultrim.lookup import Table

FIXTURE = Path(__file__).parent / "cases" / "sky130_nfet_01v8_tt_coarse.npz"


@pytest.fixture
def table():
    return Table.load(FIXTURE)


def test_conditions_are_read(table):
    assert (table.kit, table.device, table.corner, table.polarity) == ("sky130", "nfet_01v8", "tt", "n")
    assert table.vds == pytest.approx(0.9) and list(table.lengths) == [0.15, 0.5]


def test_grid_point_is_returned_exactly(table):
    column = int(np.argmin(np.abs(table.vgs - 0.9)))
    for name in ("id_w", "gm_id", "gm_gds", "cgg_w", "vt", "ft"):
        assert table.at_vgs(name, 0.5, 0.9) == pytest.approx(table.data[name][1, column], rel=1e-9)


def test_vgs_between_grid_points_lies_between_neighbours(table):
    low, high = table.at_vgs("id_w", 0.5, 0.85), table.at_vgs("id_w", 0.5, 0.9)
    assert low < table.at_vgs("id_w", 0.5, 0.875) < high


def test_lookup_at_gm_id_returns_the_bias_it_came_from(table):
    gm_id = table.at_vgs("gm_id", 0.5, 0.9)
    assert table.at_gm_id("id_w", 0.5, gm_id) == pytest.approx(table.at_vgs("id_w", 0.5, 0.9), rel=1e-6)
    assert 1e-6 < table.at_gm_id("id_w", 0.5, 15) < 1e-5


def test_length_between_grid_points_is_interpolated(table):
    short, long = table.at_gm_id("gm_gds", 0.15, 15), table.at_gm_id("gm_gds", 0.5, 15)
    assert min(short, long) < table.at_gm_id("gm_gds", 0.3, 15) < max(short, long)


@pytest.mark.parametrize("request_", [("at_vgs", 0.1, 0.9), ("at_vgs", 4.5, 0.9), ("at_vgs", 0.5, 1.85),
                                      ("at_vgs", 0.5, -0.01), ("at_gm_id", 0.5, 40.0), ("at_gm_id", 0.5, 0.5)])
def test_request_outside_the_table_raises(table, request_):
    method, length, value = request_
    with pytest.raises(TableError, match="outside the table"):
        getattr(table, method)("id_w", length, value)


def test_unknown_quantity_raises(table):
    with pytest.raises(TableError, match="no quantity"):
        table.at_vgs("gmb", 0.5, 0.9)


def test_garbled_table_file_raises(tmp_path):
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(garbled)
    truncated = tmp_path / "truncated.npz"
    truncated.write_bytes(FIXTURE.read_bytes()[:3000])
    with pytest.raises(TableError):
        Table.load(truncated)


@pytest.mark.parametrize("module", ["haultrim.lookup", "haultrim.size"])
def test_reading_tables_loads_no_characterisation(module):
    code = f"import sys, {module}; print(sorted(name for name in sys.modules if name == 'haultrim.characterise'))"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "[]"


def test_missing_table_file_raises(tmp_path):
    with pytest.raises(TableError, match="not a readable table"):
        Table.load(tmp_path / "absent.npz")


# BODY SWEEP
def test_table_without_a_body_sweep_refuses_a_body_read(table):
    assert table.id_w_body is None
    with pytest.raises(TableError, match="no body sweep"):
        table.at_body(0.5, 0.9, 0.3)


def test_body_read_at_no_bias_is_the_table_current(table):
    shape = (3,) + table.data["id_w"].shape
    rises = np.array([1.0, 0.3, 0.1])[:, None, None]
    body = Table.load(FIXTURE)
    body.vsb_body, body.id_w_body = np.array([0.0, 0.45, 0.9]), np.broadcast_to(table.data["id_w"], shape) * rises
    assert body.at_body(0.5, 0.9, 0.0) == pytest.approx(table.at_vgs("id_w", 0.5, 0.9), rel=1e-6)
    assert body.at_body(0.5, 0.9, 0.45) == pytest.approx(0.3 * table.at_vgs("id_w", 0.5, 0.9), rel=1e-6)
    assert body.at_body(0.5, 0.9, 0.9) < body.at_body(0.5, 0.9, 0.6) < body.at_body(0.5, 0.9, 0.45)


# PCHIP AT ONE POINT

@pytest.mark.parametrize("y", [[0.0, 1.0, 3.0, 3.5, 3.6, 3.65, 3.66], [3.0, 1.0, 2.0, -1.0, 0.5, 0.5, 4.0], [1.0, 2.0]])
def test_pchip_at_one_point_equals_scipy(y):
    x = np.linspace(0.0, 1.35, len(y))
    for point in [0.0, 0.01, x[1], 0.5 * (x[0] + x[-1]), x[-1] - 0.01, x[-1]]:
        assert lookup.pchip_at(x, y, point) == pytest.approx(float(PchipInterpolator(x, y)(point)), abs=1e-12)
