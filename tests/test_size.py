import json
import math
import re

import pytest

from haultrim import ROOT, cli, kits, netlist, record, size
from haultrim.size import BudgetError, PredictionError, Technology, compare, load_report, simulated, within_factor
from haultrim.size import comparator


@pytest.fixture(scope="module")
def sky130():
    return Technology("sky130")


# The SKY130 hand sizing that preceded the sized record, with its simulated figures
# (doc/sizing.md, "Checks against ngspice")
HAND = ROOT / "tests" / "cases" / "sky130_hand_comparator.toml"
HAND_SCHEMATIC_SIGMA_MV = {"tt": 1.37, "ss": 1.56, "ff": 1.30}  # 200 samples of the trip-only deck
HAND_EXTRACTED_SIGMA_MV = {"tt": 2.12, "ss": 2.70, "ff": 1.93}
HAND_EXTRACTED_PSRR_DB = {"tt": 47.7, "ss": 46.0, "ff": 48.0}  # worst of 40 samples, offset bench


@pytest.fixture(scope="module")
def hand():
    return record.load("sky130", "ht_comparator", HAND)


@pytest.fixture(scope="module")
def hand_prediction(sky130, hand):
    return comparator.predict(sky130, hand, "schematic")


@pytest.fixture(scope="module")
def hand_layout_prediction(sky130, hand):
    return comparator.predict(sky130, hand, "layout")


# FACTOR OF TWO
@pytest.mark.parametrize("predicted, measured",
                         [(1.0, 1.0), (1.99, 1.0), (1.0, 1.99), (0.501, 1.0), (1.0, 0.501), (2.0, 1.0), (1.0, 2.0)])
def test_ratios_inside_a_factor_of_two_pass(predicted, measured):
    assert within_factor(predicted, measured)


@pytest.mark.parametrize("predicted, measured", [(2.001, 1.0), (1.0, 2.001), (0.4999, 1.0), (1.0, 0.4999), (10.0, 1.0)])
def test_ratios_past_a_factor_of_two_fail(predicted, measured):
    assert not within_factor(predicted, measured)


@pytest.mark.parametrize("value", [None, math.nan, math.inf, 0.0, -1.0, "1.2", True])
def test_unusable_figures_are_errors(value):
    with pytest.raises(PredictionError):
        within_factor(value, 1.0)
    with pytest.raises(PredictionError):
        within_factor(1.0, value)


def test_garbled_report_is_an_error(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"corners": {"tt": {"offset_sigma_mv": 1.2,')
    with pytest.raises(PredictionError, match="not a readable report"):
        load_report(path)
    path.write_text('{"kit": "sky130"}')
    with pytest.raises(PredictionError, match="no per-corner predictions"):
        load_report(path)


def test_missing_or_bad_prediction_is_an_error():
    measured = {"tt": {"offset_sigma_mv": 1.2, "delay_ns": 1.1}}
    with pytest.raises(PredictionError, match="no prediction at corner tt"):
        compare({"corners": {"ss": {}}}, measured)
    with pytest.raises(PredictionError, match="missing"):
        compare({"corners": {"tt": {"offset_sigma_mv": 1.2}}}, measured)
    with pytest.raises(PredictionError, match="finite positive"):
        compare({"corners": {"tt": {"offset_sigma_mv": math.nan, "delay_ns": 1.0}}}, measured)


VALUES = """row,where,value,unit,netlist
offset_sigma,"tt, sigma of 40 samples",1.24,mV,schematic
offset_systematic,tt,-0.006,mV,schematic
delay,tt sample 1,1.10,ns,schematic
delay,tt sample 2,1.17,ns,schematic
"""


def test_simulated_figures_take_the_worst_delay(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    assert simulated(path) == {"tt": {"offset_sigma_mv": 1.24, "delay_ns": 1.17}}
    rows = compare({"corners": {"tt": {"offset_sigma_mv": 2.6, "delay_ns": 1.0}}}, simulated(path))
    assert [(row[1], row[-1]) for row in rows] == [("offset_sigma_mv", False), ("delay_ns", True)]


def test_garbled_values_are_an_error(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\noffset_sigma,tt,many\n")
    with pytest.raises(PredictionError, match="unreadable row"):
        simulated(path)


def test_values_off_the_schematic_or_without_a_corner_are_an_error(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("1.10,ns,schematic", "1.10,ns,layout"))
    with pytest.raises(PredictionError, match="against the 'schematic' netlist"):
        simulated(path)
    with pytest.raises(PredictionError, match="against the 'layout' netlist"):
        simulated(path, "layout")
    path.write_text(VALUES.replace("delay,tt sample 1", 'delay," sample 1"'))
    with pytest.raises(PredictionError, match="no corner"):
        simulated(path)


def test_a_corner_missing_from_the_simulation_is_an_error(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    both = {"tt": {"offset_sigma_mv": 1.3, "delay_ns": 1.2}, "ss": {"offset_sigma_mv": 1.5, "delay_ns": 1.8}}
    with pytest.raises(PredictionError, match="no figures at ss"):
        compare({"corners": both}, simulated(path))


def test_compare_command_fails_outside_the_factor(tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text(VALUES)
    report = tmp_path / "report.json"
    corners = {"tt": {"offset_sigma_mv": 1.3, "delay_ns": 2.5}}
    report.write_text(json.dumps({"parasitics": "schematic", "corners": corners}))
    assert cli.main(["size", "compare", str(report), str(values)]) == 1
    assert "| tt | delay_ns | 2.5 | 1.17 | 2.14 | no |" in capsys.readouterr().out
    corners = {"tt": {"offset_sigma_mv": 1.3, "delay_ns": 1.4}}
    report.write_text(json.dumps({"parasitics": "schematic", "corners": corners}))
    assert cli.main(["size", "compare", str(report), str(values)]) == 0


def test_compare_command_holds_a_layout_prediction_against_the_extracted_netlist(tmp_path):
    schematic, extracted = tmp_path / "schematic.csv", tmp_path / "extracted.csv"
    schematic.write_text(VALUES)
    extracted.write_text(VALUES.replace(",schematic", ",layout"))
    report = tmp_path / "report.json"
    corners = {"tt": {"offset_sigma_mv": 1.3, "delay_ns": 1.4}}
    report.write_text(json.dumps({"parasitics": "layout", "corners": corners}))
    assert cli.main(["size", "compare", str(report), str(extracted)]) == 0
    assert cli.main(["size", "compare", str(report), str(schematic)]) == 2
    report.write_text(json.dumps({"parasitics": "schematic", "corners": corners}))
    assert cli.main(["size", "compare", str(report), str(extracted)]) == 2
    report.write_text(json.dumps({"corners": corners}))
    assert cli.main(["size", "compare", str(report), str(schematic)]) == 2


# PREDICTION OF THE HAND SIZING
def test_input_pair_term_follows_pelgrom(sky130, hand, hand_prediction):
    pair = hand["in_p"]
    area = pair.w * pair.nf * pair.units * pair.l  # 32 um x 0.7 um a side
    by_hand = sky130.mismatch["n"].a_vt / math.sqrt(area) * 1e3
    assert hand_prediction["tt"]["offset_terms_mv"]["pair"] == pytest.approx(by_hand, rel=0.02)
    assert 1.1 < by_hand < 1.4


def test_reset_pair_term_is_divided_by_the_preamplifier_gain(sky130, hand, hand_prediction):
    tt = hand_prediction["tt"]
    reset = hand["reset_latch"]
    own = sky130.mismatch["n"].a_vt / math.sqrt(reset.w * reset.nf * reset.l) * 1e3
    # the pair's signal is weighed over the fall of fn from VDD, where mrl starts to let go, to far below its threshold
    low = tt["pair_gm_id"] * (tt["peak_v"] - 1.8)
    high = tt["pair_gm_id"] * (tt["peak_v"] - tt["reset_vt_v"] / 4)
    assert low < tt["gain"] < high
    assert 15 < tt["gain"] < 25
    assert tt["offset_terms_mv"]["reset_latch"] == pytest.approx(own / tt["gain"], rel=0.1)


def test_hand_sizing_predictions_are_in_range(hand_prediction):
    for corner in ("tt", "ss", "ff"):
        entry = hand_prediction[corner]
        assert 1.0 < entry["offset_sigma_mv"] < 2.0
        assert 0.4 < entry["delay_ns"] < 3.0
        assert entry["psrr_db"] > 40
    assert hand_prediction["ss"]["delay_ns"] > hand_prediction["tt"]["delay_ns"] > hand_prediction["ff"]["delay_ns"]


def test_wiring_slows_the_decision(hand_prediction, hand_layout_prediction):
    assert hand_layout_prediction["tt"]["delay_ns"] > 1.5 * hand_prediction["tt"]["delay_ns"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_hand_sizing_offset_follows_its_simulations(hand_prediction, hand_layout_prediction, corner):
    assert hand_prediction[corner]["offset_sigma_mv"] == pytest.approx(HAND_SCHEMATIC_SIGMA_MV[corner], rel=0.2)
    assert hand_layout_prediction[corner]["offset_sigma_mv"] == pytest.approx(HAND_EXTRACTED_SIGMA_MV[corner], rel=0.2)
    psrr = hand_layout_prediction[corner]["psrr_worst_of_samples_db"]
    assert psrr == pytest.approx(HAND_EXTRACTED_PSRR_DB[corner], abs=3)


def test_coupling_of_fn_and_fp_lowers_the_gain(sky130, hand):
    # The same capacitance to vss leaves the latch terms nearly alone, while between fn and fp it divides
    # the pair's signal by 1 + 2 C_fp / C_fn.
    corner = comparator.corners(sky130)[0]
    coupled = {**comparator.WIRING["schematic"], "fn_fp": 5e-15}
    grounded = {**comparator.WIRING["schematic"], "fn": 10e-15}
    figures = {}
    for name, wiring in (("schematic", None), ("coupled", coupled), ("grounded", grounded)):
        model = comparator.Comparator(sky130, hand, "schematic")
        if wiring:
            model.wiring = wiring
        figures[name] = model.evaluate(corner)
    plain, coupled, grounded = figures["schematic"], figures["coupled"], figures["grounded"]
    assert coupled["share"] == pytest.approx(plain["c_fn"] / (plain["c_fn"] + 10e-15), rel=1e-6)
    assert coupled["gain"] < 0.8 * plain["gain"]
    assert coupled["terms"]["latch_p"] > 1.3 * plain["terms"]["latch_p"]
    assert grounded["terms"]["latch_p"] < 1.15 * plain["terms"]["latch_p"]


# SIZING
def test_impossible_budget_names_offset_sigma(sky130):
    with pytest.raises(BudgetError, match="offset sigma binds") as caught:
        comparator.size(sky130, comparator.Budget(sigma=0.01e-3))
    assert caught.value.binding == "offset_sigma"


def test_impossible_budget_fails_the_command(tmp_path, capsys):
    out = tmp_path / "sized.toml"
    assert cli.main(["size", "comparator", "--kit", "sky130", "--sigma", "0.01", "--out", str(out)]) == 1
    assert "offset sigma binds" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("kit", kits.names())
def test_written_record_loads_and_netlists(tmp_path, kit):
    out = tmp_path / kit / "ht_comparator.toml"
    assert cli.main(["size", "comparator", "--kit", kit, "--out", str(out)]) == 0
    devices = record.load(kit, "ht_comparator", out)
    assert set(devices) == {row[1] for row in netlist.COMPARATOR}
    comparator.check_sizes(kit, devices)
    text = netlist.spice(kit, "ht_comparator", devices)
    assert not re.search(r"(?im)^x.*\bm\s*=", text)
    assert len(re.findall(r"(?m)^xminp_\d+ fn inp tail vss ", text)) == devices["in_p"].units
    pair = devices["in_p"]
    assert (2 * pair.nf * pair.units) % 8 == 0

    summary = json.loads(out.with_suffix(".json").read_text())
    for corner in ("tt", "ss", "ff"):
        assert summary["corners"][corner]["offset_sigma_mv"] <= comparator.SIGMA_BUDGET * 1e3
        assert summary["corners"][corner]["delay_ns"] <= comparator.DELAY_BUDGET * 1e9
    assert out.with_suffix(".md").read_text().startswith("# ht_comparator on")


def test_sg13g2_netlist_uses_the_kit_syntax():
    text = netlist.spice("sg13g2", "ht_comparator", record.load("sg13g2", "ht_comparator"))
    assert re.search(r"(?m)^xminp_0 fn inp tail vss sg13_lv_nmos w=\S+u l=\S+u ng=\d+$", text)
    assert "nf=" not in text and " m=" not in text


def test_committed_sky130_record_meets_the_budget(sky130):
    predictions = comparator.predict(sky130, record.load("sky130", "ht_comparator"))
    assert max(entry["offset_sigma_mv"] for entry in predictions.values()) <= comparator.SIGMA_BUDGET * 1e3
    assert max(entry["delay_ns"] for entry in predictions.values()) <= comparator.DELAY_BUDGET * 1e9


def test_sg13g2_record_follows_its_schematic_run():
    # The SG13G2 record was sized with the earlier model, and its schematic run gave these sigmas (doc/sizing.md).
    predictions = comparator.predict(Technology("sg13g2"), record.load("sg13g2", "ht_comparator"), "schematic")
    for corner, simulated in {"tt": 2.22, "ss": 2.42, "ff": 2.16}.items():
        assert predictions[corner]["offset_sigma_mv"] == pytest.approx(simulated, rel=0.2)


def test_off_grid_size_is_refused():
    devices = comparator.defaults("sky130")
    devices["in_p"] = record.Device("in_p", "n", 1.005, 0.5, 4, 2)
    devices["in_n"] = record.Device("in_n", "n", 1.005, 0.5, 4, 2)
    with pytest.raises(comparator.SizeError, match="grid"):
        comparator.check_sizes("sky130", devices)


# KITS
def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        Technology("nokit")
    with pytest.raises(SystemExit) as caught:
        cli.main(["size", "comparator", "--kit", "nokit"])
    assert caught.value.code == 2


def test_missing_tables_fail(tmp_path):
    technology = Technology("sky130", tables=tmp_path)
    with pytest.raises(comparator.SizeError, match="make tables"):
        comparator.predict(technology, record.load("sky130", "ht_comparator"))


def test_record_of_the_size_command_is_not_under_sizing():
    assert size.default_folder("sky130") == ROOT / "build" / "size" / "sky130"
