import json
import math
import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from haultrim import ROOT, cli, netlist, record, size
from haultrim.size import BudgetError, SizeError, Technology
from haultrim.size import dac

DRAWS = 400  # the command's default of 20000 takes seconds a corner
MEASURED = json.loads((ROOT / "tests" / "cases" / "dac_measured.json").read_text())
FAULT = ROOT / "tests" / "faults" / "half_2m_width.patch"
DNL_ROW = 0.25
STEP_ROW = (2.375e-6, 2.625e-6)
FULL_SCALE_ROW = (16.625e-6, 18.375e-6)


@pytest.fixture(scope="module")
def sky130():
    return Technology("sky130")


@pytest.fixture(scope="module")
def sg13g2():
    return Technology("sg13g2")


@pytest.fixture(scope="module")
def hand_predictions(sky130, sg13g2):
    return {technology.name: dac.predict(technology, record.load(technology.name, dac.CELL), draws=DRAWS)
            for technology in (sky130, sg13g2)}


# The figures of dac_measured.json were measured on the hand sizings, which the sizer's records replaced; a case
# that names "sized" was measured on the committed record.
HAND = {kit: ROOT / "tests" / "cases" / f"{kit}_hand_dac.toml" for kit in ("sky130", "sg13g2")}


def measured_record(case):
    if case.get("record", "hand") == "hand":
        return record.load(case["kit"], dac.CELL, HAND[case["kit"]])
    if case["record"] != "sized":
        raise ValueError(f"unknown record {case['record']!r} in a measured case")
    return record.load(case["kit"], dac.CELL)


def widened(devices, role, factor):
    device = devices[role]
    return {**devices, role: replace(device, w=device.w * factor)}


# LADDER BY HAND
def test_nominal_ladder_divides_in_eighths():
    outputs, dumps = dac.bus_currents(dac.nominal_conductances())
    for code in range(8):
        assert outputs[code] == pytest.approx(code * 20e-6 / 8, abs=1e-15)
        assert dumps[code] == pytest.approx(20e-6 - code * 20e-6 / 8, abs=1e-15)


def test_nominal_transfer_has_the_bench_signs():
    currents = dac.signed_currents(dac.bus_currents(dac.nominal_conductances())[0])
    # -7 sources 17.5 uA into iout, so the current sunk from it is negative; +7 sinks it
    assert currents[0] == pytest.approx(-17.5e-6, rel=1e-12)
    assert currents[-1] == pytest.approx(17.5e-6, rel=1e-12)
    assert currents[7] == currents[8] == 0
    figures = dac.linearity(currents)
    assert figures["lsb"] == pytest.approx(2.5e-6, rel=1e-12)
    assert figures["fullscale_pos"] == pytest.approx(17.5e-6, rel=1e-12)
    assert figures["fullscale_neg"] == pytest.approx(17.5e-6, rel=1e-12)
    assert figures["dnl"] == pytest.approx(0, abs=1e-12)
    assert figures["min_step"] == pytest.approx(1, rel=1e-12)


def test_mirror_gain_scales_the_positive_half_only():
    currents = dac.signed_currents(dac.bus_currents(dac.nominal_conductances())[0], 1.02)
    assert currents[-1] == pytest.approx(1.02 * 17.5e-6, rel=1e-12)
    assert currents[0] == pytest.approx(-17.5e-6, rel=1e-12)
    assert dac.linearity(currents)["lsb"] == pytest.approx(2.02 * 17.5e-6 / 14, rel=1e-12)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_predicted_step_and_full_scale_are_iref_over_8_and_7_iref_over_8(hand_predictions, kit, corner):
    # Only the mirror's gain error of a few percent and the amplifier's gap separate these from the ideal figures.
    # A gap with obus above dbus leaves the output bus less than its share, and one with obus below dbus more.
    entry = hand_predictions[kit][corner]
    assert entry["lsb_ua"] == pytest.approx(20 / 8, rel=0.02)
    assert entry["fullscale_neg_ua"] == pytest.approx(7 * 20 / 8, rel=0.02)
    assert (entry["fullscale_neg_ua"] - 7 * 20 / 8) * entry["bus_gap_mv"] < 0
    assert entry["fullscale_pos_ua"] == pytest.approx(7 * 20 / 8, rel=0.03)


# DESIGN REVIEW R5
def patched_record(tmp_path):
    target = tmp_path / "ht_dac.toml"
    done = subprocess.run(["patch", "-s", "-o", str(target), str(ROOT / "sizing" / "sky130" / "ht_dac.toml"),
                           str(FAULT)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return target


def test_half_2m_width_fault_fails_the_dnl_row(tmp_path):
    devices = record.load("sky130", dac.CELL, patched_record(tmp_path))
    assert devices["leg2_upper"].w == record.load("sky130", dac.CELL)["leg2_upper"].w / 2
    figures = dac.ladder_linearity(dac.ladder_conductances(devices))
    assert figures["dnl"] > DNL_ROW
    assert figures["dnl"] == pytest.approx(1.41, abs=0.01)


@pytest.mark.parametrize("role", ["term_upper", "term_lower"])
def test_halved_termination_unit_passes_every_dac_row(role):
    devices = widened(record.load("sky130", dac.CELL), role, 0.5)
    figures = dac.ladder_linearity(dac.ladder_conductances(devices))
    assert 0.1 < figures["dnl"] < DNL_ROW
    assert figures["min_step"] >= 0
    assert STEP_ROW[0] <= figures["lsb"] <= STEP_ROW[1]
    assert FULL_SCALE_ROW[0] <= figures["fullscale_pos"] <= FULL_SCALE_ROW[1]


def test_prediction_of_the_fault_record_fails_the_dnl_row(tmp_path, capsys):
    report = tmp_path / "fault.json"
    assert cli.main(["size", "dac", "--kit", "sky130", "--predict", str(patched_record(tmp_path)), "--report",
                     str(report),
                     "--draws", str(DRAWS)]) == 0
    for entry in json.loads(report.read_text())["corners"].values():
        assert entry["dnl_lsb"] > DNL_ROW


def test_sizing_refuses_a_ladder_of_unequal_units(tmp_path):
    with pytest.raises(SizeError, match="leg2_upper differs"):
        dac.check_sizes("sky130", record.load("sky130", dac.CELL, patched_record(tmp_path)))


def test_ladder_of_two_lengths_is_refused():
    devices = record.load("sky130", dac.CELL)
    devices["series_0"] = replace(devices["series_0"], l=2 * devices["series_0"].l)
    with pytest.raises(dac.ModelError, match="series_0"):
        dac.ladder_conductances(devices)


# LIMITS
# The unit sigma is a limit only when asked for, as with --sigma 1.
ASKED = dac.Budget(unit_sigma=0.01)
JUST_INSIDE = {
    "unit_sigma": {"unit_sigma_percent": 0.999},
    "mirror_sigma": {"mirror_sigma_percent": 0.499},
    "mirror_error": {"mirror_gain_error_percent": -1.499},
    "mirror_dnl": {"mirror_dnl_lsb": 0.0499},
    "mirror_charge": {"mirror_charge_ns": 224.9},
    "switch_drop": {"switch_drop_v": 0.0199},
    "headroom": {"vdd": 1.08, "n0_v": 0.8799},
    "damp": {"damp_v": 0.1001},
    "damp_zero": {"damp_zero_v": 0.1001},
    "vcas": {"vcas_v": 0.1001},
    "dnl": {"dnl_95_of_samples_lsb": 0.2499},
    "aspect": {"unit_aspect": 36.0},
    "area": {"gate_area_um2": 7999.0},
    "amp_saturation": {"amp_tail_margin_v": 0.0001, "amp_pair_margin_v": 0.0001},
    "amp_offset": {"amplifier_offset_sigma_mv": 4.999},
    "amp_gap": {"bus_gap_mv": -1.999},
    "phase_margin": {"phase_margin_deg": 45.01},
    "amp_recovery": {"amp_recovery_ns": 224.9},
}
JUST_PAST = {
    "unit_sigma": {"unit_sigma_percent": 1.001},
    "mirror_sigma": {"mirror_sigma_percent": 0.501},
    "mirror_error": {"mirror_gain_error_percent": -1.501},
    "mirror_dnl": {"mirror_dnl_lsb": 0.0501},
    "mirror_charge": {"mirror_charge_ns": 225.1},
    "switch_drop": {"switch_drop_v": 0.0201},
    "headroom": {"vdd": 1.08, "n0_v": 0.8801},
    "damp": {"damp_v": 0.0999},
    "damp_zero": {"damp_zero_v": 0.0999},
    "vcas": {"vcas_v": 0.0999},
    "dnl": {"dnl_95_of_samples_lsb": 0.2501},
    "aspect": {"unit_aspect": 35.99},
    "area": {"gate_area_um2": 8001.0},
    "amp_saturation": {"amp_tail_margin_v": -0.0001, "amp_pair_margin_v": 0.2},
    "amp_offset": {"amplifier_offset_sigma_mv": 5.001},
    "amp_gap": {"bus_gap_mv": -2.001},
    "phase_margin": {"phase_margin_deg": 44.99},
    "amp_recovery": {"amp_recovery_ns": 225.1},
}


@pytest.mark.parametrize("name", sorted(JUST_INSIDE))
def test_a_figure_just_inside_its_limit_passes(name):
    assert dac.violations("sky130", JUST_INSIDE[name], ASKED) == []


@pytest.mark.parametrize("name", sorted(JUST_PAST))
def test_a_figure_just_past_its_limit_fails(name):
    assert dac.violations("sky130", JUST_PAST[name], ASKED) == [name]


# The saturation limit takes the lesser of the tail's and the pair's margin, whichever it is.
@pytest.mark.parametrize("margins", [(0.2, -0.0001), (-0.0001, 0.2)], ids=["pair", "tail"])
def test_either_amplifier_margin_under_the_floor_fails(margins):
    figures = {"amp_tail_margin_v": margins[0], "amp_pair_margin_v": margins[1]}
    assert dac.violations("sky130", figures) == ["amp_saturation"]


# The gap is held by its magnitude: the dump bus may stand above or below the output bus.
def test_a_gap_of_either_sign_is_held():
    assert dac.violations("sky130", {"bus_gap_mv": 2.001}) == ["amp_gap"]
    assert dac.violations("sky130", {"bus_gap_mv": 1.999}) == []


def test_unit_sigma_is_no_limit_unless_asked():
    assert dac.violations("sky130", JUST_PAST["unit_sigma"]) == []


def test_a_figure_that_is_not_a_number_fails():
    assert dac.violations("sky130", {"damp_zero_v": -math.inf}) == ["damp_zero"]
    assert dac.violations("sky130", {"unit_sigma_percent": math.nan}, ASKED) == ["unit_sigma"]
    assert dac.violations("sky130", {"dnl_95_of_samples_lsb": math.nan}) == ["dnl"]


def test_unknown_kit_has_no_least_aspect():
    with pytest.raises(SizeError, match="no least unit W/L"):
        dac.violations("nokit", {"unit_aspect": 40})


# The SKY130 unit is at least 1 um long; a length just under it is no candidate, and SG13G2 keeps its shortest.
def test_sky130_unit_candidates_start_at_the_least_length():
    lengths = {unit.l for unit in dac.unit_candidates("sky130", 0.15)}
    assert min(lengths) == 1.0 and 0.75 not in lengths
    assert min(unit.l for unit in dac.unit_candidates("sg13g2", 0.13)) < 1.0


def test_unknown_kit_has_no_least_unit_length():
    with pytest.raises(SizeError, match="no least unit length"):
        dac.least_unit_length("nokit")


# PICKS IN BOTH ORDERS
def unit(width):
    return record.Device("leg2_upper", "p", width, 1.0, 1, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_unit_of_least_area(order):
    feasible = [(4.0, 0.1, unit(4.0)), (2.0, 0.1, unit(2.0)), (3.0, 0.05, unit(3.0))][::order]
    assert dac.pick_unit(feasible).w == 2.0


@pytest.mark.parametrize("order", [1, -1])
def test_unit_of_least_drop_among_equal_areas(order):
    feasible = [(2.0, 0.12, unit(4.0)), (2.0, 0.10, unit(2.0))][::order]
    assert dac.pick_unit(feasible).w == 2.0


# POOLED QUANTILE
# A corner of draws 1/n, 2/n, ..., 1: F(x) = x, so the worst of 40 stays below x with probability x**40.
def uniform(count=20000, top=1.0):
    return np.arange(1, count + 1) / count * top


def test_quantile_of_one_corner_is_that_of_its_worst_of_40():
    assert dac.pooled_quantile([uniform()]) == pytest.approx(0.95 ** (1 / 40), abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_pooled_quantile_takes_every_corner(order):
    # with a second corner half as wide, the product needs x**40 = 0.95 at the wide one alone
    pair = [uniform(), uniform(top=0.5)][::order]
    assert dac.pooled_quantile(pair) == pytest.approx(0.95 ** (1 / 40), abs=1e-4)
    # three equal corners: x**120 = 0.95, a worse DNL than one corner's
    assert dac.pooled_quantile([uniform()] * 3) == pytest.approx(0.95 ** (1 / 120), abs=1e-4)
    assert dac.pooled_quantile([uniform()] * 3) > dac.pooled_quantile([uniform()])


@pytest.mark.parametrize("draws", [[], [np.array([0.1, 0.05] * 100)], [np.full(10, 0.1)], [np.array([np.nan] * 50)]],
                         ids=["none", "unsorted", "too few", "not a number"])
def test_garbled_draws_have_no_quantile(draws):
    with pytest.raises(dac.ModelError):
        dac.pooled_quantile(draws)


def stub_out_model(monkeypatch, candidates, vcas):
    """The cg_out step on stubbed figures: the 2 um candidate's bus is 1.0 V and the other's 0.9 V; vcas takes
    (cg_out, corner)."""
    monkeypatch.setattr(dac, "cascode_candidates", lambda kit, role: candidates)
    monkeypatch.setattr(dac.Divider, "output_bus", lambda self,
                        corner: {"obus_high": 1.0 if self.devices["cg_out"].w == 2.0 else 0.9})
    monkeypatch.setattr(dac.Divider, "cascode_bias", lambda self, corner: vcas(self.devices["cg_out"], corner))


def choose_out(technology):
    return dac.choose_output_cascode(technology, dac.starting_sizes(technology.name), dac.Budget(),
                                     dac.corners(technology))


@pytest.mark.parametrize("order", [1, -1])
def test_output_cascode_of_the_lowest_bus(monkeypatch, sky130, order):
    candidates = [record.Device("cg_out", "p", 2.0, 0.5, 1, 1), record.Device("cg_out", "p", 4.0, 0.5, 1, 1)][::order]
    stub_out_model(monkeypatch, candidates, vcas=lambda device, corner: 0.15)
    assert choose_out(sky130)["cg_out"].w == 4.0


# The lowest bus belongs to a cg_out whose replica leaves vcas under the floor at one corner, where the replica's
# sink would leave saturation; the other is chosen, in either order of the candidates.
@pytest.mark.parametrize("order", [1, -1])
def test_output_cascode_keeps_vcas_above_the_floor(monkeypatch, sky130, order):
    candidates = [record.Device("cg_out", "p", 2.0, 0.15, 1, 1), record.Device("cg_out", "p", 4.0, 0.15, 1, 1)][::order]
    stub_out_model(monkeypatch, candidates,
                   vcas=lambda device, corner: 0.0999 if device.w == 4.0 and corner.name == "ff" else 0.15)
    assert choose_out(sky130)["cg_out"].w == 2.0
    stub_out_model(monkeypatch, candidates, vcas=lambda device, corner: 0.0999)
    with pytest.raises(BudgetError) as caught:
        choose_out(sky130)
    assert caught.value.binding == "vcas"


def stub_dump_model(monkeypatch, candidates, bus, damp, zero):
    """The cg_dump step on stubbed figures: bus, damp and zero take (cg_dump, corner)."""
    monkeypatch.setattr(dac, "cascode_candidates", lambda kit, role: candidates)
    monkeypatch.setattr(dac.Divider, "low_bus", lambda self, corner: bus(self.devices["cg_dump"], corner))
    monkeypatch.setattr(dac.Divider, "dump_gate", lambda self, corner, level: damp(self.devices["cg_dump"], corner))
    monkeypatch.setattr(dac.Divider, "zero_dump_gate", lambda self, corner: zero(self.devices["cg_dump"], corner))


def choose_dump(technology):
    return dac.choose_dump_cascode(technology, dac.starting_sizes(technology.name), dac.Budget(),
                                   dac.corners(technology))


# A candidate that keeps damp above the floor at ss but not at ff must not set the lowest bus that the others are
# held to: with it the two others would both lie outside the slack, and the smaller of them would win by area.
@pytest.mark.parametrize("low", [2.0, 4.0])
def test_dump_cascode_of_the_lowest_bus_among_those_that_meet_every_corner(monkeypatch, sky130, low):
    buses = {1.0: 0.90, 2.0: 0.95 if low == 2.0 else 1.00, 4.0: 0.95 if low == 4.0 else 1.00}
    stub_dump_model(monkeypatch, [record.Device("cg_dump", "p", w, 0.15, 8, 1) for w in (1.0, 2.0, 4.0)],
                    bus=lambda device, corner: buses[device.w],
                    damp=lambda device, corner: 0.05 if device.w == 1.0 and corner.name == "ff" else 0.15,
                    zero=lambda device, corner: 0.15)
    assert choose_dump(sky130)["cg_dump"].w == low


def test_dump_cascode_that_never_meets_the_floor_fails(monkeypatch, sky130):
    stub_dump_model(monkeypatch, [record.Device("cg_dump", "p", 1.0, 0.15, 8, 1)], bus=lambda device, corner: 0.9,
                    damp=lambda device, corner: 0.0999, zero=lambda device, corner: 0.15)
    with pytest.raises(BudgetError) as caught:
        choose_dump(sky130)
    assert caught.value.binding == "damp"


# The candidate of the lowest bus meets the floor at -1 and +1 but leaves the amplifier at its rail at -0 at one
# corner; the other is chosen, in either order of the candidates.
@pytest.mark.parametrize("order", [1, -1])
def test_dump_cascode_keeps_the_amplifier_off_its_rail_at_zero(monkeypatch, sky130, order):
    candidates = [record.Device("cg_dump", "p", w, 0.15, 8, 1) for w in (2.0, 4.0)][::order]
    stub_dump_model(monkeypatch, candidates, bus=lambda device, corner: 0.9 if device.w == 2.0 else 0.95,
                    damp=lambda device, corner: 0.15,
                    zero=lambda device, corner: -math.inf if device.w == 2.0 and corner.name == "ss" else 0.15)
    assert choose_dump(sky130)["cg_dump"].w == 4.0
    stub_dump_model(monkeypatch, candidates, bus=lambda device, corner: 0.9, damp=lambda device, corner: 0.15,
                    zero=lambda device, corner: 0.0999)
    with pytest.raises(BudgetError) as caught:
        choose_dump(sky130)
    assert caught.value.binding == "damp_zero"


@pytest.mark.parametrize("order", [1, -1])
def test_mirror_of_the_least_gate_voltage(monkeypatch, sky130, order):
    candidates = [record.Device("mirror_in", "n", 2.0, 4.0, 1, 2),
                  record.Device("mirror_in", "n", 4.0, 4.0, 1, 2)][::order]
    monkeypatch.setattr(dac, "mirror_candidates", lambda kit: candidates)
    monkeypatch.setattr(dac.Divider, "mirror", lambda self, corner, current=dac.FULL_SCALE: {
        "vgs": 0.7 if self.devices["mirror_in"].w == 2.0 else 0.6, "gain_sigma": 0.003, "gain_error": 0.001})
    monkeypatch.setattr(dac.Divider, "mirror_codes", lambda self, corner: {"dnl": 0.01})
    chosen = dac.choose_mirror(sky130, dac.starting_sizes("sky130"), dac.Budget(), dac.corners(sky130))
    assert chosen["mirror_in"].w == chosen["mirror_out"].w == 4.0


@pytest.mark.parametrize("order", [1, -1])
def test_report_takes_the_worst_corner(monkeypatch, sky130, order):
    devices = record.load("sky130", dac.CELL)
    base = dac.predict(sky130, devices, draws=DRAWS)["tt"]
    better = {**base, "unit_sigma_percent": 0.5, "headroom_v": 0.5, "dnl_worst_of_samples_lsb": 0.1,
              "dnl_95_of_samples_lsb": 0.15, "bus_offset_dnl_lsb": 0.05}
    worse = {**base, "unit_sigma_percent": 0.9, "headroom_v": 0.3, "dnl_worst_of_samples_lsb": 0.2,
             "dnl_95_of_samples_lsb": 0.22, "bus_offset_dnl_lsb": 0.08}
    pair = [("tt", better), ("ss", worse)][::order]
    monkeypatch.setattr(dac, "predict", lambda *args, **keywords: {name: dict(entry) for name, entry in pair})
    worst = dac.report(sky130, devices)["worst"]
    assert worst == {"unit_sigma_percent": 0.9, "headroom_v": 0.3, "dnl_worst_of_samples_lsb": 0.2,
                     "dnl_95_of_samples_lsb": 0.22, "bus_offset_dnl_lsb": 0.08}


@pytest.mark.parametrize("order", [1, -1])
def test_ladder_unit_is_the_size_most_roles_share(order):
    devices = record.load("sky130", dac.CELL)
    changed = dac.LADDER[::order][0]
    kept = dac.LADDER[::order][-1]
    devices = widened(devices, changed, 0.5)
    assert dac.ladder_unit(devices).w == devices[kept].w != devices[changed].w


# AGAINST NGSPICE
# A factor of two was the error of the first model's DNL, so these hold to less.
@pytest.mark.parametrize("case", MEASURED["units"], ids=lambda case: f"{case['kit']}-{case['role']}")
def test_unit_sigma_matches_the_measured_unit(case):
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    unit = record.Device("leg2_upper", "p", case["unit"]["w"], case["unit"]["l"], case["unit"]["nf"], 1)
    model = dac.Divider(technology, dac.with_unit(measured_record(case), unit))
    sigma, _ = model.unit_sigma(corner, case["source_v"], case["drain_v"])
    assert 1 / 1.5 < sigma * 100 / case["sigma_percent"] < 1.5


def listed(cases):
    """The cases, those that name a pending row under "miss" marked as strict expected failures."""
    return [pytest.param(case, marks=pytest.mark.xfail(reason=case["miss"], strict=True)) if "miss" in case else case
            for case in cases]


@pytest.mark.parametrize("case", listed(MEASURED["buses"]),
                         ids=lambda case: f"{case['kit']}-{case['corner']}-{case.get('record', 'hand')}")
def test_output_bus_matches_the_bench(case):
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    levels = dac.Divider(technology, measured_record(case)).output_bus(corner)["codes"]
    for code, measured in case["obus_v"].items():
        assert levels[int(code)]["obus"] == pytest.approx(measured, abs=0.05)


# The charge time of the mirror's gates at one step against a transient of the mirror alone, 2.5 uA into its diode
# from vss with its output at VDD/2, to 90 percent of the output's final current (tests/cases/README.md). The model
# has no output current to wait for and takes the charge to the final VGS; a factor of 1.5 catches a charge taken
# at the wrong current or of one device only.
@pytest.mark.parametrize("case", MEASURED["charge"], ids=lambda case: f"{case['kit']}-{case['corner']}")
def test_mirror_charge_time_matches_the_transient(case):
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    size = case["mirror"]
    mirror = record.Device("mirror_in", "n", size["w"], size["l"], size["nf"], size["units"])
    model = dac.Divider(technology, dac.with_mirror(dac.starting_sizes(case["kit"]), mirror))
    assert 1 / 1.5 < model.mirror_charge_time(corner) * 1e9 / case["output_90_ns"] < 1.5
    assert model.mirror(corner, dac.STEP)["vgs"] == pytest.approx(case["vgs_v"], abs=0.03)


# damp at -0: where the model finds that cg_dump can't carry Iref from VDD/2 even with its gate at vss, the bench's
# amplifier rests at its rail there, with dbus left above obus (tests/cases/README.md, zero).
@pytest.mark.parametrize("case", MEASURED["zero"],
                         ids=lambda case: f"{case['kit']}-{case['corner']}-{case.get('record', 'hand')}")
def test_dump_gate_at_zero_is_at_the_rail_where_the_bench_is(case):
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    assert case["damp_v"] < 0.01 and case["dbus_v"] - case["obus_v"] > 0.05
    size = case["cg_dump"]
    devices = {**measured_record(case), "cg_dump": record.Device("cg_dump", "p", size["w"], size["l"], size["nf"], 1)}
    assert dac.Divider(technology, devices).zero_dump_gate(corner) == -math.inf


# The hand sizing's short cg_dump carried Iref at -0 with damp at 0.13 to 0.23 V in the operating points of the
# dac deck (doc/dac.md, Settling); the model must find it above the floor and under the largest of those.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_dump_gate_at_zero_of_the_hand_sizing_lies_off_the_rail(kit):
    technology = Technology(kit)
    model = dac.Divider(technology, record.load(kit, dac.CELL, HAND[kit]))
    for corner in dac.corners(technology):
        assert 0.1 < model.zero_dump_gate(corner) < 0.25


@pytest.mark.parametrize("damp, text", [(-math.inf, "rail"), (0.1234, "0.123"), (0.0, "0.000")])
def test_damp_at_zero_reads_rail_only_at_the_rail(damp, text):
    assert dac.zero_text(damp) == text


def test_longer_mirror_takes_longer_to_charge(sky130):
    corner = ss_of(sky130)
    times = [dac.Divider(sky130, dac.with_mirror(dac.starting_sizes("sky130"),
                                                  record.Device("mirror_in", "n", 8.0, length, 1, 2)))
             .mirror_charge_time(corner) for length in (4.0, 8.0)]
    assert times[1] > 1.5 * times[0]


# The bias chain against the operating point of the dac bench's deck at codes -1 and +1 (tests/cases/README.md).
# rin is a gate voltage and is held to 30 mV; vmar, vcas and damp are a few hundred millivolts at most and are held
# to a quarter, which a replica of the wrong bus or a margin taken from the wrong device misses.
@pytest.mark.parametrize("case", MEASURED["bias"], ids=lambda case: f"{case['kit']}-{case['corner']}")
def test_bias_chain_matches_the_operating_point(case):
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    model = dac.Divider(technology, measured_record(case))
    bias = model.bias(corner)
    assert bias["rin"] == pytest.approx(case["rin_v"], abs=0.03)
    assert bias["vmar"] == pytest.approx(case["vmar_v"], rel=0.25)
    assert bias["vcas"] == pytest.approx(case["vcas_v"], rel=0.25)
    # the model takes damp where the output bus is lowest, at 17.5 uA of dump current
    assert model.dump_gate(corner, model.output_bus(corner)["obus_low"]) == pytest.approx(min(case["damp_v"].values()),
                                                                                          rel=0.25)


# The dac bench with 40 mismatch samples a corner (tests/cases/README.md): the spread of dbus - obus at code -1
# against the amplifier's offset sigma, and the worst DNL of the 40 against the model's median worst of 40. A
# factor of two is the check's band; the first model's DNL missed by more.
@pytest.mark.parametrize("case", MEASURED["mismatch"],
                         ids=lambda case: f"{case['kit']}-{case['corner']}-{case.get('record', 'hand')}")
def test_mismatch_figures_match_the_bench(case):
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    model = dac.Divider(technology, measured_record(case))
    assert 0.5 < model.amplifier_offset(corner) * 1e3 / case["bus_sigma_mv"] < 2
    predicted = model.evaluate(corner, draws=4000)["dnl_worst_of_corner_lsb"]
    assert 0.5 < predicted / case["dnl_worst_lsb"] < 2


def test_copies_scale_with_their_width_over_length(sky130):
    devices = record.load("sky130", dac.CELL)
    model = dac.Divider(sky130, devices)
    assert model.copy_current("ref_copy") == pytest.approx(dac.IREF)
    doubled = dac.Divider(sky130, widened(devices, "amp_tail", 2))
    assert doubled.copy_current("amp_tail") == pytest.approx(2 * model.copy_current("amp_tail"))
    # the PMOS copies mirror the PMOS diode, which carries ref_copy's current
    halved = dac.Divider(sky130, widened(devices, "ref_copy", 0.5))
    assert halved.pmos_copy_current("rep_source") == pytest.approx(model.pmos_copy_current("rep_source") / 2)


def test_replica_that_carries_nothing_is_refused(sky130):
    devices = record.load("sky130", dac.CELL, HAND["sky130"])
    model = dac.Divider(sky130, devices)
    source = model.pmos_copy_current("rep_source")
    sink = devices["rep_sink"]
    # rep_sink just as wide as it takes to draw all of rep_source's copy
    equal = {**devices, "rep_sink": replace(sink, w=sink.w * source / model.copy_current("rep_sink"))}
    with pytest.raises(dac.ModelError, match="rep_dump carries nothing"):
        dac.Divider(sky130, equal).bias(dac.corners(sky130)[0])
    just_under = {**devices, "rep_sink": replace(sink, w=sink.w * 0.9 * source / model.copy_current("rep_sink"))}
    assert dac.Divider(sky130, just_under).bias(dac.corners(sky130)[0])["rep_dump_ua"] > 0


def test_replicas_follow_the_bus_devices():
    devices = dac.starting_sizes("sky130")
    wide = dac.with_replicas({**devices, "cg_dump": replace(devices["cg_dump"], nf=14),
                              "cg_out": replace(devices["cg_out"], w=6.0)})
    assert wide["rep_out"] == replace(wide["cg_out"], role="rep_out")
    assert wide["rep_dump"].nf == 2  # 14 fingers at 17.5 uA, 2 at 2.5 uA
    narrow = dac.with_replicas({**devices, "cg_dump": replace(devices["cg_dump"], nf=2)})
    assert narrow["rep_dump"].nf == 1


def test_short_cascode_keeps_less_current_at_low_drain_voltage(sky130):
    # the hand sizing's cg_out, 0.15 um long
    corner = dac.corners(sky130)[0]
    model = dac.Divider(sky130, record.load("sky130", dac.CELL, HAND["sky130"]))
    device = model.devices["cg_out"]
    assert model.drain_factor(corner, device, 1.0, 0.14, 1.0 - corner.vdd / 2) == pytest.approx(1.0)
    assert model.drain_factor(corner, device, 1.0, 0.14, 0.8) < 0.5


# MONTE CARLO
def test_bus_difference_of_the_positive_half_moves_its_own_steps():
    # the negative half moves only through the lsb, which spans both halves
    slopes = np.zeros((2, 8))
    slopes[1] = 1e-6
    moved = dac.monte_carlo(0.005, dump_sigma=slopes, draws=DRAWS)["step_sigma"]
    assert max(moved[8:]) > 2 * max(moved[:7])


def test_monte_carlo_is_fixed_by_its_seed():
    first = dac.monte_carlo(0.01, draws=DRAWS, seed=3)
    again = dac.monte_carlo(0.01, draws=DRAWS, seed=3)
    other = dac.monte_carlo(0.01, draws=DRAWS, seed=4)
    assert np.array_equal(first["dnl_draws"], again["dnl_draws"])
    assert not np.array_equal(first["dnl_draws"], other["dnl_draws"])

    def figures(result):
        return {name: value for name, value in result.items() if name != "dnl_draws"}

    assert figures(first) == figures(again)
    assert figures(first) != figures(other)


def test_step_sigma_follows_the_unit_sigma():
    # The MSB step (-4 to -3 and +3 to +4) swaps every leg, so its error is the largest, a few unit sigmas.
    small = dac.monte_carlo(0.005, draws=4000)["dnl_sigma"]
    large = dac.monte_carlo(0.01, draws=4000)["dnl_sigma"]
    assert large == pytest.approx(2 * small, rel=0.1)
    assert 0.02 < large < 0.1


def test_bus_difference_adds_to_the_spread():
    quiet = dac.monte_carlo(0.005, draws=DRAWS)["dnl_worst_of_samples"]
    assert dac.monte_carlo(0.005, dump_sigma=1e-6, draws=DRAWS)["dnl_worst_of_samples"] > quiet


# SYSTEMATIC BUS GAP
def test_dump_bus_below_the_output_bus_takes_more_than_its_share():
    outputs, dumps = dac.bus_currents(dac.nominal_conductances(), dump_level=-1e-7)
    assert outputs[7] < 7 * 20e-6 / 8
    assert dumps[7] > 20e-6 / 8


def test_a_shift_is_the_same_in_every_draw():
    result = dac.monte_carlo(0.0, dump_shift=np.full((2, 8), -1e-7), draws=DRAWS)
    assert np.ptp(result["dnl_draws"]) < 1e-12
    assert result["dnl_draws"][0] > 1e-3


@pytest.mark.parametrize("shift", [np.full((2, 8), math.nan), np.zeros((3, 8))], ids=["not a number", "shape"])
def test_garbled_shift_is_refused(shift):
    with pytest.raises(dac.ModelError, match="bus shift"):
        dac.monte_carlo(0.01, dump_shift=shift, draws=DRAWS)


def ss_of(technology):
    return next(corner for corner in dac.corners(technology) if corner.name == "ss")


def test_gap_takes_current_from_the_output_bus(monkeypatch, sky130):
    model = dac.Divider(sky130, record.load("sky130", dac.CELL))
    corner = ss_of(sky130)
    bus, codes = model.output_bus(corner), model.mirror_codes(corner)
    monkeypatch.setattr(dac.Divider, "bus_gap", lambda self, corner, bus: 0.0)
    none = model.nominal_linearity(corner, bus, codes)
    monkeypatch.setattr(dac.Divider, "bus_gap", lambda self, corner, bus: 2e-3)
    gap = model.nominal_linearity(corner, bus, codes)
    assert none["fullscale_neg"] == pytest.approx(17.5e-6, rel=1e-9)
    assert gap["fullscale_neg"] < none["fullscale_neg"]
    assert gap["dnl"] > none["dnl"]


def test_kit_without_a_capacitor_density_is_refused(monkeypatch, sky130):
    monkeypatch.delitem(dac.CAPACITORS, "sky130")
    model = dac.Divider(sky130, record.load("sky130", dac.CELL))
    with pytest.raises(dac.ModelError, match="no MIM capacitance"):
        model.amplifier(ss_of(sky130), model.output_bus(ss_of(sky130)))


# DRAWN SHAPES
@pytest.mark.parametrize("order", [1, -1])
def test_unit_of_fewest_fingers_among_equal_areas_and_drops(order):
    few = record.Device("leg2_upper", "p", 12.0, 0.5, 2, 1)
    many = record.Device("leg2_upper", "p", 1.5, 0.5, 16, 1)
    assert dac.pick_unit([(12.0, 0.1, many), (12.0, 0.1, few)][::order]) == few


def test_unit_candidates_of_one_size_come_fewest_fingers_first():
    candidates = dac.unit_candidates("sky130", 0.5)
    for first, second in zip(candidates, candidates[1:]):
        if (dac.width(first) * first.l, dac.width(first) / first.l) == (dac.width(second) * second.l,
                                                                          dac.width(second) / second.l):
            assert first.nf <= second.nf
    assert max(unit.w for unit in candidates) == 16.0


def test_mirror_units_have_one_finger():
    assert {device.nf for device in dac.mirror_candidates("sky130")} == {1}


def test_margin_follower_widens_its_fingers_before_adding_more():
    follower = dac.defaults("sky130")["margin_follower"]
    sizes = [dac.margin_size(follower, scale) for scale in dac.MARGIN_SIZES]
    assert [(size.w, size.nf) for size in sizes] == [(4.0, 8), (8.0, 8), (8.0, 16)]


@pytest.mark.parametrize("sigmas, message",
                         [(-0.01, "none negative"), (math.nan, "none negative"), ([0.01] * 12, "one for each")])
def test_bad_unit_sigmas_are_refused(sigmas, message):
    with pytest.raises(dac.ModelError, match=message):
        dac.monte_carlo(sigmas, draws=DRAWS)


def test_too_few_draws_are_refused():
    with pytest.raises(dac.ModelError, match="draws at least"):
        dac.monte_carlo(0.01, draws=dac.SAMPLES - 1)


@pytest.mark.parametrize("conductances", [np.ones(12), np.r_[np.ones(12), 0.0], np.r_[np.ones(12), math.inf]])
def test_bad_conductances_are_refused(conductances):
    with pytest.raises(dac.ModelError):
        dac.bus_currents(conductances)


def test_transfer_of_the_wrong_length_is_refused():
    with pytest.raises(dac.ModelError, match="16 signed codes"):
        dac.linearity(np.zeros(15))
    with pytest.raises(dac.ModelError, match="8 codes"):
        dac.signed_currents(np.zeros(8), np.ones(7))


# INPUTS
def test_record_without_a_role_is_refused():
    devices = record.load("sky130", dac.CELL)
    del devices["cg_dump"]
    with pytest.raises(SizeError, match="no cg_dump"):
        dac.check_sizes("sky130", devices)


def test_garbled_record_fails_the_command(tmp_path, capsys):
    path = tmp_path / "ht_dac.toml"
    path.write_text('kit = "sky130"\n[device.leg2_upper\ntype = "p"\n')
    assert cli.main(["size", "dac", "--kit", "sky130", "--predict", str(path), "--report",
                     str(tmp_path / "r.json")]) == 2
    assert "not TOML" in capsys.readouterr().err
    assert not (tmp_path / "r.json").exists()


def test_missing_matching_fails_the_command(tmp_path, capsys):
    assert cli.main(["size", "dac", "--kit", "sg13g2", "--matching", str(tmp_path / "none.json"), "--out",
                     str(tmp_path / "x.toml")]) == 2
    assert "make matching" in capsys.readouterr().err


def test_garbled_matching_fails(tmp_path):
    path = tmp_path / "sg13g2.json"
    path.write_text('{"kit": "sg13g2", "devices": {"sg13_lv_pmos": {"a_vt_mv_um": "many"}}}')
    with pytest.raises(SizeError, match="unreadable matching"):
        dac.size(Technology("sg13g2", matching=path), draws=DRAWS)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(SizeError, match="make tables"):
        dac.predict(Technology("sg13g2", tables=tmp_path), record.load("sg13g2", dac.CELL), draws=DRAWS)


def test_switch_drop_is_unknown_off_the_minimum_length(sky130):
    devices = record.load("sky130", dac.CELL)
    devices["sign_n"] = replace(devices["sign_n"], l=0.5)
    with pytest.raises(dac.ModelError, match="minimum length"):
        dac.Divider(sky130, devices).switch_drop(dac.corners(sky130)[0], dac.FULL_SCALE)


# BUS AMPLIFIER
# One loop by hand: a follower of gain 1, 20 uS in the first stage and 100 uS in the second, 100 fF at afirst and
# at damp, and a 200 fF capacitor. The first stage's bandwidth is 1e8 rad/s and the zero 5e8 rad/s; the second pole
# is 100 uS x 200 fF / (100 fF x 100 fF + 200 fF x 200 fF) = 4e8 rad/s, so the margin is 90 - atan(1/4) - atan(1/5)
# = 64.654 degrees. From the rail the capacitor slews 1.8 - 0.8 + 0.2 = 1.2 V at the tail's 2.5 uA in 96 ns.
POINT = {"follower": 1.0, "gm_in": 20e-6, "gm_out": 100e-6, "c_first": 100e-15, "c_damp": 100e-15,
         "vddf": 1.8, "afirst": 0.8, "damp": 0.2, "tail": 2.5e-6}


def test_loop_figures_by_hand():
    figures = dac.loop_figures(POINT, 200e-15, 200e-15)
    assert figures["phase_margin"] == pytest.approx(64.654, abs=1e-3)
    assert figures["bandwidth_hz"] == pytest.approx(1e8 / (2 * math.pi), rel=1e-9)
    assert figures["pole_hz"] == pytest.approx(4e8 / (2 * math.pi), rel=1e-9)
    assert figures["recovery"] == pytest.approx(96e-9, rel=1e-9)


# The margin is taken with the capacitor low and the recovery with it high; 100 fF gives 47.7 degrees and 300 fF
# 69.9, and 300 fF slews the 1.2 V in 144 ns.
def test_margin_takes_the_low_capacitor_and_recovery_the_high():
    figures = dac.loop_figures(POINT, 100e-15, 300e-15)
    assert figures["phase_margin"] == pytest.approx(47.73, abs=0.01)
    assert figures["recovery"] == pytest.approx(144e-9, rel=1e-9)
    assert dac.loop_figures(POINT, 300e-15, 100e-15)["phase_margin"] == pytest.approx(69.85, abs=0.01)


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_tail_and_sink_are_copies_of_iref(request, kit):
    devices = dac.with_copies(dac.starting_sizes(kit))
    model = dac.Divider(request.getfixturevalue(kit), devices)
    assert model.copy_current("amp_tail") == pytest.approx(dac.AMP_TAIL, rel=1e-3)
    assert model.copy_current("amp_sink") == pytest.approx(dac.AMP_SINK, rel=1e-3)
    assert devices["amp_tail"].l == devices["amp_sink"].l == devices["ref_in"].l


def test_pair_that_cannot_carry_its_half_is_refused(sky130):
    model = dac.Divider(sky130, record.load("sky130", dac.CELL))
    with pytest.raises(dac.ModelError, match="amp_in can't carry"):
        model.pair_source(ss_of(sky130), model.devices["amp_in"], 0.05, dac.AMP_TAIL / 2)


def amplifier_model(case):
    """The model of a measured amplifier case: the committed record, with the case's amplifier put in where it
    gives one."""
    technology = Technology(case["kit"])
    corner = next(corner for corner in dac.corners(technology) if corner.name == case["corner"])
    devices = measured_record(case) if "record" in case else record.load(case["kit"], dac.CELL)
    for role, size_of_role in case.get("amplifier", {}).items():
        devices[role] = replace(devices[role], **size_of_role)
    model = dac.Divider(technology, devices)
    return model, corner, model.output_bus(corner)


def case_id(case):
    name = case.get("record", "earlier amplifier")
    if "record" in case and "amplifier" in case:
        name += " with the earlier second stage"
    return f"{case['kit']}-{case['corner']}-{name}"


# The ac runs of the loop (tests/cases/README.md, amplifier and loop) at the typical capacitor, the least margin of
# codes -1, -7, +1 and +7, against the model at the same capacitor. The earlier amplifier's margin was 19 to 29
# degrees on the bench and the sized one's 60 to 77.
@pytest.mark.parametrize("case", MEASURED["amplifier"] + MEASURED["loop"], ids=case_id)
def test_phase_margin_matches_the_ac_run(case):
    model, corner, bus = amplifier_model(case)
    typical = model.miller_capacitance(1)
    predicted = dac.loop_figures(model.amplifier(corner, bus), typical, typical)["phase_margin"]
    assert 0.5 < predicted / min(case["phase_margin_deg"].values()) < 2


@pytest.mark.parametrize("case", MEASURED["amplifier"], ids=case_id)
def test_recovery_matches_the_settling_deck(case):
    model, corner, bus = amplifier_model(case)
    point = model.amplifier(corner, bus)
    typical = model.miller_capacitance(1)
    predicted = dac.loop_figures(point, typical, typical)["recovery"]
    assert 0.5 < predicted / (case["recovery_ns"] * 1e-9) < 2
    # the rail that the model starts from: damp at vss and afirst at vddf
    assert case["damp_rail_v"] < 0.01
    assert point["vddf"] == pytest.approx(case["afirst_rail_v"], abs=0.05)


# The gap is held at both codes of the lowest bus, in sign and within a factor of two. On the SKY130 record the
# second stage works at the load's current density and the model's gap is -0.008 mV, while the bench's is +0.45 to
# +0.48 mV: the model puts the load's diode 92 mV low (its 1 um fingers), which the balanced stage no longer hides.
# That case stands as an expected failure (haultrim:amplifier-gap); the same cell with the earlier second stage,
# whose gap is -0.9 to -1.5 mV, is held.
def gap_cases():
    for case in MEASURED["amplifier"]:
        marks = ()
        if case["kit"] == "sky130" and "amplifier" not in case:
            marks = pytest.mark.xfail(reason="haultrim:amplifier-gap: -0.008 mV in the model, +0.45 to +0.48 mV on "
                                             "the bench", strict=True)
        yield pytest.param(case, marks=marks, id=case_id(case))


@pytest.mark.parametrize("case", list(gap_cases()))
def test_gap_matches_the_bench(case):
    model, corner, bus = amplifier_model(case)
    predicted = model.amplifier(corner, bus)["gap"]
    for code, levels in case["codes"].items():
        measured = levels["obus_v"] - levels["dbus_v"]
        assert 0.5 < predicted / measured < 2, code


# Gate voltages within 0.1 V, which a VSG taken from the wrong device or current misses, and the filtered rail and
# the tail node within 30 mV.
@pytest.mark.parametrize("case", MEASURED["amplifier"], ids=case_id)
def test_amplifier_operating_point_matches_the_bench(case):
    model, corner, bus = amplifier_model(case)
    point = model.amplifier(corner, bus)
    for code, levels in case["codes"].items():
        assert point["aload"] == pytest.approx(levels["aload_v"], abs=0.1), code
        assert point["afirst"] == pytest.approx(levels["afirst_v"], abs=0.1), code
        assert point["vddf"] == pytest.approx(levels["vddf_v"], abs=0.03), code
        source = model.pair_source(corner, model.devices["amp_in"], levels["obus_v"], dac.AMP_TAIL / 2)
        assert source == pytest.approx(levels["atail_v"], abs=0.03), code


def choose_input_among(monkeypatch, technology, pairs, loads, budget=dac.Budget()):
    monkeypatch.setattr(dac, "amplifier_candidates",
                        lambda kit, role, kind, widths, fingers, lengths: {"amp_in": pairs, "amp_load": loads}[role])
    return dac.choose_input(technology, record.load(technology.name, dac.CELL), budget, dac.corners(technology))


PAIR = record.Device("amp_in", "n", 2.0, 0.5, 4, 1)
SMALL_LOAD = record.Device("amp_load", "p", 1.0, 1.0, 2, 1)
LARGE_LOAD = record.Device("amp_load", "p", 4.0, 2.0, 2, 1)


# The sized SKY130 pair has 4.4 to 4.5 mV of offset with the small load and 3.2 mV with one of eight times its
# area; a budget of 4 mV takes the larger.
@pytest.mark.parametrize("order", [1, -1])
def test_amplifier_input_of_least_area_within_the_offset(monkeypatch, sky130, order):
    loads = [SMALL_LOAD, LARGE_LOAD][::order]
    assert choose_input_among(monkeypatch, sky130, [PAIR], loads)["amp_load"] == SMALL_LOAD
    assert choose_input_among(monkeypatch, sky130, [PAIR], loads, dac.Budget(amp_offset=4e-3))["amp_load"] == LARGE_LOAD
    with pytest.raises(BudgetError) as caught:
        choose_input_among(monkeypatch, sky130, [PAIR], loads, dac.Budget(amp_offset=1e-4))
    assert caught.value.binding == "amp_offset"


def test_input_pair_out_of_saturation_is_refused(monkeypatch, sky130):
    with pytest.raises(BudgetError) as caught:
        choose_input_among(monkeypatch, sky130, [PAIR], [SMALL_LOAD], dac.Budget(amp_saturation=1.0))
    assert caught.value.binding == "amp_saturation"


def choose_second_among(monkeypatch, technology, candidates, budget=dac.Budget()):
    monkeypatch.setattr(dac, "amplifier_candidates", lambda kit, role, kind, widths, fingers, lengths: candidates)
    return dac.choose_second_stage(technology, record.load(technology.name, dac.CELL), budget,
                                   dac.corners(technology))


# Two second stages of the SKY130 record: four fingers of 2/1 um work at the load's current density and leave no
# gap but need a plate of 15 by 10 um for the margin, and eight fingers of 2/0.5 um, at four times that density,
# leave 1.6 mV and need only 10 by 10 um. The balanced one wins, in either order.
SHORT_OUT = record.Device("amp_out", "p", 2.0, 0.5, 8, 1)
BALANCED_OUT = record.Device("amp_out", "p", 2.0, 1.0, 4, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_second_stage_of_the_least_gap_then_the_smallest_plate(monkeypatch, sky130, order):
    chosen = choose_second_among(monkeypatch, sky130, [SHORT_OUT, BALANCED_OUT][::order])
    assert chosen["amp_out"] == BALANCED_OUT
    assert (chosen["amp_comp"].w, chosen["amp_comp"].l) == (15.0, 10.0)
    # alone, the short stage takes the smallest plate that keeps its margin
    alone = choose_second_among(monkeypatch, sky130, [SHORT_OUT])
    assert (alone["amp_comp"].w, alone["amp_comp"].l) == (10.0, 10.0)


def test_sky130_plate_is_widened_at_its_largest_height():
    plates = dac.plate_candidates("sky130")
    assert max(l for _, l in plates) == dac.COMP_LARGEST["sky130"]
    assert plates.index((10.0, 10.0)) < plates.index((11.0, 10.0)) < plates.index((12.0, 10.0))
    assert (12.0, 12.0) not in plates
    assert [w * l for w, l in plates] == sorted(w * l for w, l in plates)


@pytest.mark.parametrize("budget, binding", [(dac.Budget(phase_margin=89.0), "phase_margin"),
                                             (dac.Budget(phase_margin=-90.0, amp_recovery=1e-9), "amp_recovery"),
                                             (dac.Budget(amp_gap=1e-6), "amp_gap")])
def test_impossible_second_stage_names_its_binding_limit(monkeypatch, sky130, budget, binding):
    with pytest.raises(BudgetError) as caught:
        choose_second_among(monkeypatch, sky130, [SHORT_OUT, BALANCED_OUT], budget)
    assert caught.value.binding == binding


# SIZING
@pytest.mark.parametrize("budget, binding", [
    (dac.Budget(unit_sigma=0.0005), "unit_sigma"),
    (dac.Budget(headroom=0.6), "headroom"),
    (dac.Budget(switch_drop=0.001), "switch_drop"),
    (dac.Budget(mirror_sigma=0.001), "mirror_sigma"),
    (dac.Budget(mirror_error=0.0001), "mirror_error"),
    # the floor holds damp at -0 and at codes -1 and +1; -0 is held first, since it depends on cg_dump alone
    (dac.Budget(damp_floor=0.5), "damp_zero"),
    (dac.Budget(dnl_limit=0.02), "dnl"),
])
def test_impossible_budget_names_its_binding_limit(sg13g2, budget, binding):
    with pytest.raises(BudgetError) as caught:
        dac.size(sg13g2, budget, draws=DRAWS)
    assert caught.value.binding == binding


def test_impossible_budget_fails_the_command(tmp_path, capsys):
    out = tmp_path / "ht_dac.toml"
    assert cli.main(["size", "dac", "--kit", "sg13g2", "--sigma", "0.05", "--out", str(out), "--draws",
                     str(DRAWS)]) == 1
    assert "binding: unit_sigma" in capsys.readouterr().err
    assert not out.exists()


# Both kits write a record under the default budget (doc/sizing.md, "Sizes").
REACHABLE = {"sky130": dac.Budget(), "sg13g2": dac.Budget()}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_written_record_loads_and_netlists(tmp_path, kit):
    out = tmp_path / kit / "ht_dac.toml"
    technology, budget = Technology(kit), REACHABLE[kit]
    dac.write_record(out, kit, dac.size(technology, budget, draws=DRAWS), "a test")
    devices = record.load(kit, dac.CELL, out)
    assert set(devices) == {row[1] for row in netlist.DAC}
    dac.check_sizes(kit, devices)
    text = netlist.spice(kit, dac.CELL, devices)
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    size.write_report(out.with_suffix(".json"), dac.report(technology, devices, budget, draws=DRAWS), dac.markdown)
    summary = json.loads(out.with_suffix(".json").read_text())
    for name, entry in summary["corners"].items():
        assert entry["missed"] == [], name
        assert entry["dnl_95_of_samples_lsb"] <= budget.dnl_limit
        assert entry["headroom_v"] >= dac.HEADROOM
    assert out.with_suffix(".md").read_text().startswith("# ht_dac on")


# With the bias from a replica of the bus devices, damp stands near vmar at every corner, so SG13G2 finds a dump
# path that keeps it above the floor at ss, which the bias from vdd did not (design review W3).
def test_default_budget_gives_a_sg13g2_record(tmp_path):
    out = tmp_path / "ht_dac.toml"
    assert cli.main(["size", "dac", "--kit", "sg13g2", "--out", str(out), "--draws", str(DRAWS)]) == 0
    summary = json.loads(out.with_suffix(".json").read_text())
    assert all(entry["damp_v"] >= dac.DAMP_FLOOR for entry in summary["corners"].values())
    assert all(entry["missed"] == [] for entry in summary["corners"].values())


def test_record_of_the_size_command_is_not_under_sizing():
    assert size.default_folder("sky130") == ROOT / "build" / "size" / "sky130"


# The committed records are the command's output at its default draws, so a change of the model that moves a
# choice shows here until the record is written again and the cell signed off on it.
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_record_is_the_sizers_output(tmp_path, kit):
    out = tmp_path / "ht_dac.toml"
    assert cli.main(["size", "dac", "--kit", kit, "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "sizing" / kit / "ht_dac.toml").read_text()
