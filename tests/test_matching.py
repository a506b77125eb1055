import json
import math

import numpy
import pytest

from haultrim import ROOT, kits, matching, spice

DEVICES = [(kit, device) for kit in kits.names() for device in kits.get(kit).devices]
CHECK_GEOMETRY = matching.Geometry(3.0, 0.75)  # not one of the fitted geometries


def built(kit):
    path = ROOT / "build" / "matching" / f"{kit}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing; make matching writes it")
    return json.loads(path.read_text())


def fake_output(count, moderate=0.6, strong=1e-5, skip=None, replace=None):
    """ngspice-like output of a pair deck with plausible values."""
    rows = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for phase in matching.PHASES:
        rows.append(f"begin {phase}")
        for k in range(count):
            if k == skip:
                continue
            if phase.startswith("moderate"):
                value = moderate + 0.001 * (k % 3) + (0.01 if phase.endswith("step") else 0)
                rows.append(f"v(d{k}) = {value:.6e}")
            else:
                value = strong * (1 + 0.01 * (k % 3)) * (1.03 if phase.endswith("step") else 1)
                rows.append(f"i(vs{k}) = {value:.6e}")
        rows.append(f"end {phase}")
    text = "\n".join(rows) + "\n"
    if replace:
        text = text.replace(*replace)
    return text


# KIT MONTE CARLO
@pytest.mark.parametrize("kit, device", DEVICES)
def test_a_vt_predicts_a_pair_outside_the_fit(kit, device):
    a_vt = built(kit)["devices"][device]["a_vt_mv_um"]
    row = matching.simulate(kit, device, [CHECK_GEOMETRY], pairs=200, seed=97)[0]
    predicted = a_vt * CHECK_GEOMETRY.inverse_root_area
    assert row["sigma_dvgs_mv"] == pytest.approx(predicted, rel=0.25)


def test_identical_instances_draw_their_own_mismatch_with_a_fixed_seed():
    corner = kits.get("sg13g2").nominal()
    geometry = [matching.Geometry(1.0, 1.0)]
    first, again, other = (matching.parse(spice.run("sg13g2",
                                                    matching.deck("sg13g2", "sg13_lv_nmos", geometry, 5, seed, corner)),
                                          10)
                           for seed in (3, 3, 4))
    assert len(set(first["moderate"])) == 10
    assert numpy.array_equal(first["moderate"], again["moderate"])
    assert not numpy.array_equal(first["moderate"], other["moderate"])


# PELGROM FIT
def test_fit_recovers_a_known_coefficient():
    x = [2.0, 1.4, 1.0, 0.5, 0.25]
    scatter = [1.03, 0.98, 1.01, 0.97, 1.02]
    coefficient, residual = matching.fit(x, [4.2 * value * spread for value, spread in zip(x, scatter)])
    assert coefficient == pytest.approx(4.2, rel=0.02)
    assert residual < 0.05


def test_fit_just_past_the_bound_fails():
    x = numpy.array([2.0, 1.0, 0.5, 0.25])
    pattern = numpy.array([1, -1, 1, -1])

    def residual(spread):
        return matching.fit(x, 5 * x * (1 + spread * pattern), bound=math.inf)[1]

    low, high = 0.0, 0.9
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if residual(middle) < 1.02 * matching.RESIDUAL_BOUND else (low, middle)
    assert residual(high) > matching.RESIDUAL_BOUND
    with pytest.raises(matching.MatchingError, match="residual"):
        matching.fit(x, 5 * x * (1 + high * pattern))
    matching.fit(x, 5 * x * (1 + 0.9 * high * pattern))


def test_non_positive_sigma_fails():
    with pytest.raises(matching.MatchingError, match="not positive"):
        matching.fit([1.0, 0.5, 0.25], [4.0, 0.0, 1.0])


# NGSPICE OUTPUT
def test_complete_output_parses():
    arrays = matching.parse(fake_output(8), 8)
    sigmas = matching.pair_sigmas(arrays, "n", 1.8)
    assert sigmas["sigma_dvgs_mv"] > 0 and sigmas["sigma_di_percent"] > 0


def test_fewer_pairs_than_asked_fails():
    with pytest.raises(matching.MatchingError, match="fewer than the 4 asked"):
        matching.parse(fake_output(8, skip=5), 8)


def test_nan_fails():
    with pytest.raises(matching.MatchingError, match="not finite"):
        matching.parse(fake_output(8, replace=("i(vs2) = 1.020000e-05", "i(vs2) = nan")), 8)


def test_garbled_line_fails():
    with pytest.raises(matching.MatchingError, match="unparsed"):
        matching.parse(fake_output(8, replace=("v(d3) = ", "v(d3) =? ")), 8)


def test_missing_phase_fails():
    with pytest.raises(matching.MatchingError, match="strong_step"):
        matching.parse(fake_output(8).split("begin strong_step")[0], 8)


# BUILD
def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT is not set"):
        matching.build("sg13g2", tmp_path)
    assert not list(tmp_path.iterdir())


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        matching.build("nokit", tmp_path)


def test_failed_fit_writes_nothing(monkeypatch, tmp_path):
    (tmp_path / "sg13g2.json").write_text("{}")
    scatter = iter([1.0, 1.6, 0.6, 1.5, 0.7] * 4)

    def uneven(kit, device, geometries, pairs, seed, corner):
        sigma = next(scatter) / math.sqrt(geometries[0].w * geometries[0].l)
        return [dict(w=geometries[0].w, l=geometries[0].l, pairs=pairs, sigma_dvgs_mv=5 * sigma, sigma_di_percent=sigma,
                     sigma_dbeta_percent=sigma)]

    monkeypatch.setattr(matching, "simulate", uneven)
    with pytest.raises(matching.MatchingError, match="residual"):
        matching.build("sg13g2", tmp_path, progress=lambda *words, **options: None)
    assert not list(tmp_path.iterdir())
