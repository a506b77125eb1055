import math

import pytest

import icarus
from haultrim import ROOT, cli, loop

WIDE_STEP = ROOT / "tests" / "cases" / "wide_step_transfer.txt"

# SEARCHES BY HAND
# Sensor offset in steps of Vout above the target at word 0000: (final word, falling edges, error in LSB).
LOCKED = {
    -6.7: ("1111", 9, 0.3),
    -2.4: ("1011", 5, 0.6),
    0.6: ("0001", 3, 0.4),
    3.3: ("0100", 6, 0.7),
    6.2: ("0111", 9, 0.8),
}
OUT_OF_RANGE = {-9.0: ("1111", 9, 2.0), 9.0: ("0111", 9, 2.0)}


def outcome(result):
    return f"{result.word:04b}", result.clocks, round(result.error_lsb, 9)


def ideal_text():
    return "".join(f"{word:04b} {current * 1e6:.4f}\n" for word, current in loop.ideal_transfer().items())


# IDEAL DIVIDER

@pytest.mark.parametrize("offset_lsb", sorted(LOCKED | OUT_OF_RANGE))
def test_search_by_hand(offset_lsb):
    assert outcome(loop.search(offset_lsb)) == (LOCKED | OUT_OF_RANGE)[offset_lsb]


def test_words_after_every_edge():
    assert [f"{word:04b}" for word in loop.search(3.3).words] == ["0000", "0001", "0010", "0011", "0100", "0100"]
    assert [f"{word:04b}" for word in loop.search(-2.4).words] == ["1000", "1001", "1010", "1011", "1011"]


def test_vout_above_target_is_walked_down():
    # Vout = VDD/2 - R1 I(into iout): b3 = 0 sources current into iout, so each count lowers Vout by a step.
    result = loop.search(6.2)
    assert result.decisions[0] == 0 and result.words[0] == 0
    assert [round(b - a, 9) for a, b in zip(result.vout_mv[1:], result.vout_mv[2:])] == [-25.0] * 7


def test_vout_below_target_is_walked_up():
    result = loop.search(-6.7)
    assert result.decisions[0] == 1 and result.words[0] == 8
    assert [round(b - a, 9) for a, b in zip(result.vout_mv[1:], result.vout_mv[2:])] == [25.0] * 7


def test_step_is_25_mv():
    assert loop.STEP_V == pytest.approx(0.025)
    assert loop.search(1.0).vout_mv[0] == pytest.approx(25.0)


# COMPARATOR OFFSET

@pytest.mark.parametrize("offset_mv, expected", [
    (0.0, ("0100", 6, 0.7)),
    (20.0, ("0101", 7, 1.7)),  # Vout 17.5 mV below the target is not enough to flip
    (-20.0, ("0011", 5, 0.3)),  # Vout 7.5 mV above the target already flips
])
def test_comparator_offset_moves_the_decision(offset_mv, expected):
    assert outcome(loop.search(3.3, comparator_offset_mv=offset_mv)) == expected


def test_comparator_offset_moves_the_sign():
    # Vout is 7.5 mV above the target at 0000, which a trip point of -10 mV reads as below it.
    assert outcome(loop.search(0.3)) == ("0001", 3, 0.7)
    assert outcome(loop.search(0.3, comparator_offset_mv=-10.0)) == ("1001", 3, 1.3)


# MEASURED TRANSFER

@pytest.mark.parametrize("offset_lsb, ideal, wide", [
    (3.3, ("0100", 6, 0.7), ("0100", 6, 1.2)),
    (4.2, ("0101", 7, 0.8), ("0100", 6, 0.3)),
    (-4.2, ("1101", 7, 0.8), ("1100", 6, 0.3)),
])
def test_wide_step_moves_the_final_word(offset_lsb, ideal, wide):
    transfer = loop.read_transfer(WIDE_STEP)
    assert outcome(loop.search(offset_lsb)) == ideal
    assert outcome(loop.search(offset_lsb, transfer)) == wide


def test_ideal_transfer_read_from_text_gives_the_same_searches():
    transfer = loop.parse_transfer(ideal_text())
    for offset_lsb in LOCKED | OUT_OF_RANGE:
        read, ideal = loop.search(offset_lsb, transfer), loop.search(offset_lsb)
        assert (read.words, outcome(read)) == (ideal.words, outcome(ideal))


def test_offset_is_taken_at_word_0000():
    # Leakage at 0000 and 1000 must not shift the start, only the step from one to the other.
    text = ideal_text().replace("0000 0.0000", "0000 -0.0100").replace("1000 0.0000", "1000 0.0100")
    result = loop.search(0.3, loop.parse_transfer(text))
    assert result.vout_mv[0] == pytest.approx(7.5)


# BROKEN INPUTS

@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("0101 -12.5000\n", ""), "no current for 0101"),
    (lambda text: text + "0101 -12.5\n", "given twice"),
    (lambda text: text.replace("0101 -12.5000", "0121 -12.5"), "4-bit word"),
    (lambda text: text.replace("0101 -12.5000", "00101 -12.5"), "4-bit word"),
    (lambda text: text.replace("0101 -12.5000", "0101 -12.5 uA"), "4-bit word"),
    (lambda text: text.replace("0101 -12.5000", "0101"), "4-bit word"),
    (lambda text: text.replace("0101 -12.5000", "0101 -12.5.0"), "not a number"),
    (lambda text: text.replace("0101 -12.5000", "0101 nan"), "the current is nan"),
    (lambda text: text.replace("0101 -12.5000", "0101 inf"), "the current is inf"),
    (lambda text: "", "no current for 0000"),
])
def test_garbled_transfer_fails(edit, message):
    text = edit(ideal_text())
    with pytest.raises(loop.LoopError, match=message):
        loop.parse_transfer(text)


def test_comments_and_blank_lines_are_read():
    text = "# sunk from iout\n\n" + ideal_text().replace("\n", "  # uA\n", 1)
    assert loop.parse_transfer(text) == loop.parse_transfer(ideal_text())


def test_missing_transfer_file_fails(tmp_path):
    with pytest.raises(OSError):
        loop.read_transfer(tmp_path / "absent.txt")


@pytest.mark.parametrize("transfer", [
    {word: current for word, current in loop.ideal_transfer().items() if word != 9},
    loop.ideal_transfer() | {3: math.nan},
])
def test_incomplete_transfer_fails(transfer):
    with pytest.raises(loop.LoopError):
        loop.search(3.3, transfer)


@pytest.mark.parametrize("offset_lsb, offset_mv", [(math.nan, 0.0), (3.3, math.inf)])
def test_offsets_that_are_not_finite_fail(offset_lsb, offset_mv):
    with pytest.raises(loop.LoopError):
        loop.search(offset_lsb, comparator_offset_mv=offset_mv)


# COMMAND LINE

def test_command_prints_the_search(capsys):
    assert cli.main(["loop", "3.3", "-2.4"]) == 0
    printed = capsys.readouterr().out
    assert "clocks = 6\ncode = 0100\nerror_lsb = 0.7000" in printed
    assert "clocks = 5\ncode = 1011\nerror_lsb = 0.6000" in printed
    assert "   6   -17.50    1  0100     1" in printed


@pytest.mark.parametrize("offset_lsb, outside", [
    (40.0, True), (-40.0, True), (7.01, True), (-7.01, True), (6.99, False), (-6.99, False), (7.0, False),
    (-7.0, False),
])
def test_command_warns_outside_the_trim_range(capsys, offset_lsb, outside):
    assert cli.main(["loop", str(offset_lsb)]) == 0
    printed = capsys.readouterr().out
    assert ("outside the trim range of plus and minus 7 steps" in printed) == outside
    result = loop.search(offset_lsb)
    assert f"clocks = {result.clocks}\ncode = {result.word:04b}\nerror_lsb = {result.error_lsb:.4f}" in printed
    assert printed.count("\n   ") == result.clocks


def test_warning_names_only_the_offset_outside(capsys):
    assert cli.main(["loop", "3.3", "40"]) == 0
    inside, outside = capsys.readouterr().out.split("\n\n")
    assert "outside the trim range" not in inside and "outside the trim range" in outside


def test_command_fails_on_a_garbled_transfer(tmp_path, capsys):
    garbled = tmp_path / "transfer.txt"
    garbled.write_text(ideal_text().replace("0101 -12.5000", "0101 x"))
    assert cli.main(["loop", "3.3", "--transfer", str(garbled)]) == 2
    assert "not a number" in capsys.readouterr().err


# MODEL AGAINST THE RTL COUNTER

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return icarus.build(tmp_path_factory.mktemp("counter"))


@pytest.mark.parametrize("offset_lsb", sorted(LOCKED | OUT_OF_RANGE))
def test_model_agrees_with_the_counter_in_icarus(program, offset_lsb):
    model = loop.search(offset_lsb)
    counter = icarus.run(program, offset_lsb).searches[0]
    assert counter.edges[:model.clocks] == [(f"{word:04b}", edge == model.clocks)
                                            for edge, word in enumerate(model.words, 1)]
    assert (counter.word, counter.clocks) == (f"{model.word:04b}", model.clocks)
    assert counter.error_lsb == pytest.approx(model.error_lsb, abs=1e-4)
