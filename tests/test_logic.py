"""Liberty functions"""

import pytest

from rutile.char.logic import Function, LogicError, condition, sense, sensitising, states

MAJORITY = "(A&B)|(A&C)|(B&C)"


def test_majority_truth_table():
    print("evaluate the majority in all eight states")
    function = Function(MAJORITY)
    assert function.pins == ["A", "B", "C"]
    for state in states(["A", "B", "C"]):
        assert function(state) == int(sum(state.values()) >= 2), state


def test_operators_and_precedence():
    print("! binds tighter than &, & tighter than ^, ^ tighter than |")
    function = Function("!A&B|C^D")
    for state in states(["A", "B", "C", "D"]):
        expected = int(((not state["A"]) and state["B"]) or (state["C"] ^ state["D"]))
        assert function(state) == expected, state
    assert Function("A*B+!C")({"A": 1, "B": 0, "C": 0}) == 1
    assert Function('"A"')({"A": 1}) == 1


def test_sensitising_states_and_sense():
    print("side states of A in the majority, and the sense of each arc")
    function = Function(MAJORITY)
    sides = sensitising(function, "A", ["A", "B", "C"])
    assert sides == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert sense(function, "A", ["A", "B", "C"]) == "positive_unate"
    assert sense(Function("!(A&B)"), "B", ["A", "B"]) == "negative_unate"
    assert sense(Function("A^B"), "A", ["A", "B"]) == "non_unate"


def test_condition_text():
    print("a state as a Liberty when string")
    assert condition({"A": 1, "B": 0, "C": 1}) == "A&!B&C"


def test_verilog_expression():
    print("the function in Verilog operators")
    assert Function(MAJORITY).verilog() == "(A & B) | (A & C) | (B & C)"
    assert Function("!(A|B)").verilog() == "~(A | B)"


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A|B)", "A & & B", "A $ B"])
def test_garbled_function_fails(text):
    print(f"read {text!r}")
    with pytest.raises(LogicError):
        Function(text)


def test_missing_pin_value_fails():
    print("evaluate without a value for C")
    with pytest.raises(LogicError, match="C"):
        Function(MAJORITY)({"A": 1, "B": 0})
