import itertools

import pytest

from flop_slack.function import evaluate, pins, sensitising_states, unateness

# functions as the library writes them
CLKBUF = "(A)"
INV = "(!A)"
NAND2 = "(!A) | (!B)"
MUX2 = "(A0&!S) | (A1&S)"
A21OI = "(!A1&!B1) | (!A2&!B1)"
SCAN = "(D&!SCE) | (SCD&SCE)"
ENABLE = "(D&DE) | (IQ&!DE)"

# truth tables, one row per input combination in binary count
TABLES = {
    CLKBUF: (["A"], [0, 1]),
    INV: (["A"], [1, 0]),
    NAND2: (["A", "B"], [1, 1, 1, 0]),
    #        A0 A1 S: 000 001 010 011 100 101 110 111
    MUX2: (["A0", "A1", "S"], [0, 0, 0, 1, 1, 0, 1, 1]),
    #        A1 A2 B1: 000 001 010 011 100 101 110 111
    A21OI: (["A1", "A2", "B1"], [1, 0, 1, 0, 1, 0, 0, 0]),
    #        D SCE SCD: 000 001 010 011 100 101 110 111
    SCAN: (["D", "SCE", "SCD"], [0, 0, 0, 1, 1, 1, 0, 1]),
    #        D DE IQ: 000 001 010 011 100 101 110 111
    ENABLE: (["D", "DE", "IQ"], [0, 1, 0, 0, 0, 1, 1, 1]),
}


@pytest.mark.parametrize("expression", list(TABLES))
def test_truth_tables(expression):
    names, outputs = TABLES[expression]
    for levels, expected in zip(itertools.product((0, 1), repeat=len(names)), outputs):
        assert evaluate(expression, dict(zip(names, levels))) == expected, levels


def test_other_liberty_forms():
    # postfix inversion, juxtaposition and the + and * operators
    for levels in itertools.product((0, 1), repeat=2):
        a, b = levels
        side = {"A": a, "B": b}
        assert evaluate("A'", side) == 1 - a
        assert evaluate("A B", side) == a & b
        assert evaluate("A B'", side) == a & (1 - b)
        assert evaluate("(A)(B)", side) == a & b
        assert evaluate("A !B", side) == a & (1 - b)
        assert evaluate("A + B", side) == a | b
        assert evaluate("A * B", side) == a & b
        assert evaluate("A ^ B", side) == a ^ b
        assert evaluate("(A+B)'", side) == 1 - (a | b)
    assert evaluate("1", {}) == 1 and evaluate("0", {}) == 0
    assert evaluate("!0 & A", {"A": 1}) == 1


def test_precedence():
    # AND over OR, and XOR over AND as Liberty has it
    assert evaluate("A | B & C", {"A": 1, "B": 1, "C": 0}) == 1
    assert evaluate("A & B | C", {"A": 0, "B": 1, "C": 1}) == 1
    assert evaluate("A ^ B & C", {"A": 1, "B": 0, "C": 0}) == 0
    assert evaluate("A & B ^ C", {"A": 0, "B": 0, "C": 1}) == 0
    assert evaluate("!A & B", {"A": 0, "B": 0}) == 0
    assert evaluate("!(A & B)", {"A": 0, "B": 0}) == 1


def test_pins_in_order_of_use():
    assert pins(MUX2) == ["A0", "S", "A1"]
    assert pins("1 | 0") == []


@pytest.mark.parametrize("expression", [
    "", "   ", "A &", "& A", "(A", "A)", "()", "A | | B", "A !& B", "!", "A'B'(", "A[0]",
    '"A"', "1A", "10", "A - B", "A, B", None, 3,
])
def test_garbled_expression_raises(expression):
    with pytest.raises(ValueError):
        evaluate(expression, {"A": 1, "B": 0})


def test_unknown_pin_raises():
    with pytest.raises(ValueError, match="S"):
        evaluate(MUX2, {"A0": 1, "A1": 0})
    # case matters
    with pytest.raises(ValueError, match="a"):
        evaluate("a", {"A": 1})


@pytest.mark.parametrize("level", [2, -1, 0.5, "1", None])
def test_level_other_than_zero_or_one_raises(level):
    with pytest.raises(ValueError, match="level"):
        evaluate(INV, {"A": level})


def test_mux2_data_pin_states():
    states = sensitising_states(MUX2, "A0", ["A0", "A1", "S"], "positive_unate")
    assert states == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    assert sensitising_states(MUX2, "A0", ["A0", "A1", "S"], "negative_unate") == []
    assert unateness(MUX2, "A0", ["A0", "A1", "S"]) == "positive_unate"


def test_mux2_select_states():
    inputs = ["A0", "A1", "S"]
    assert sensitising_states(MUX2, "S", inputs, "positive_unate") == [{"A0": 0, "A1": 1}]
    assert sensitising_states(MUX2, "S", inputs, "negative_unate") == [{"A0": 1, "A1": 0}]
    assert unateness(MUX2, "S", inputs) == "non_unate"


def test_a21oi_states():
    inputs = ["A1", "A2", "B1"]
    assert sensitising_states(A21OI, "B1", inputs, "negative_unate") == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert sensitising_states(A21OI, "B1", inputs, "positive_unate") == []
    assert sensitising_states(A21OI, "A1", inputs, "negative_unate") == [{"A2": 1, "B1": 0}]
    assert unateness(A21OI, "B1", inputs) == "negative_unate"
    assert unateness(A21OI, "A1", inputs) == "negative_unate"


def test_states_count_in_the_order_given():
    # the first input listed is the most significant
    assert sensitising_states(A21OI, "B1", ["A2", "A1", "B1"], "negative_unate") == [
        {"A2": 0, "A1": 0}, {"A2": 0, "A1": 1}, {"A2": 1, "A1": 0}]
    assert sensitising_states(A21OI, "B1", ["B1", "A2", "A1"], "negative_unate") == [
        {"A2": 0, "A1": 0}, {"A2": 0, "A1": 1}, {"A2": 1, "A1": 0}]


def test_single_and_two_input_states():
    assert sensitising_states(NAND2, "A", ["A", "B"], "negative_unate") == [{"B": 1}]
    assert sensitising_states(NAND2, "B", ["A", "B"], "negative_unate") == [{"A": 1}]
    assert sensitising_states(NAND2, "A", ["A", "B"], "positive_unate") == []
    assert sensitising_states(INV, "A", ["A"], "negative_unate") == [{}]
    assert sensitising_states(INV, "A", ["A"], "positive_unate") == []
    assert sensitising_states(CLKBUF, "A", ["A"], "positive_unate") == [{}]
    assert sensitising_states(CLKBUF, "A", ["A"], "negative_unate") == []
    assert unateness(NAND2, "B", ["A", "B"]) == "negative_unate"
    assert unateness(INV, "A", ["A"]) == "negative_unate"
    assert unateness(CLKBUF, "A", ["A"]) == "positive_unate"
    assert unateness("A ^ B", "A", ["A", "B"]) == "non_unate"


def test_flop_functions_states():
    assert sensitising_states(SCAN, "SCE", ["D", "SCE", "SCD"], "positive_unate") == [
        {"D": 0, "SCD": 1}]
    assert sensitising_states(ENABLE, "D", ["D", "DE", "IQ"], "positive_unate") == [
        {"DE": 1, "IQ": 0}, {"DE": 1, "IQ": 1}]


@pytest.mark.parametrize("call", [
    lambda: sensitising_states(MUX2, "A0", ["A0", "A1", "S"], "non_unate"),
    lambda: sensitising_states(MUX2, "A0", ["A0", "A1", "S"], "positive"),
    lambda: sensitising_states(MUX2, "B", ["A0", "A1", "S"], "positive_unate"),
    lambda: sensitising_states(MUX2, "A0", ["A0", "A1"], "positive_unate"),
    lambda: sensitising_states(MUX2, "A0", ["A0", "A1", "S", "S"], "positive_unate"),
    lambda: sensitising_states("A0 &", "A0", ["A0"], "positive_unate"),
    lambda: unateness(MUX2, "B", ["A0", "A1", "S"]),
    lambda: unateness("A | 1", "A", ["A"]),
    lambda: unateness(NAND2, "A", ["A"]),
])
def test_bad_state_requests_raise(call):
    with pytest.raises(ValueError):
        call()
