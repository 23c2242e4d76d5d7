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


def test_guard_gate_events():
    print("the guard gate: every edge of A enables or disables Y, never switches it while enabled")
    from rutile.char.logic import three_state_events
    function, disabled = Function("!A"), Function("(A&!B)|(!A&B)")
    events = three_state_events(function, disabled, "A", ["A", "B"])
    found = {(e.side["B"], e.input_rises, e.kind, e.output_rises) for e in events}
    assert found == {
        (0, True, "three_state_disable", False),     # A rises with B low: 1 to Z
        (0, False, "three_state_enable", True),      # A falls with B low: Z to 1
        (1, True, "three_state_enable", False),      # A rises with B high: Z to 0
        (1, False, "three_state_disable", True),     # A falls with B high: 0 to Z
    }
    assert sensitising(function, "A", ["A", "B"]) == [{"B": 0}, {"B": 1}]
