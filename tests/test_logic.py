import pytest

from jibeline import liberty, logic


def test_pairs_from_legal():
    print("read pairs from legal")
    assert logic.pairs_from_legal("A ^ A_N") == [("A", "A_N")]
    assert logic.pairs_from_legal("(A ^ A_N) & (B ^ B_N)") == [("A", "A_N"), ("B", "B_N")]
    assert logic.pairs_from_legal("") == []


@pytest.mark.parametrize("legal", ["A | A_N", "A ^", "A ^ A_N ^ B"])
def test_garbled_legal(legal):
    print(f"refuse legal '{legal}'")
    with pytest.raises(logic.LogicError):
        logic.pairs_from_legal(legal)


def test_repeater_arcs():
    print("the repeater's arcs come from its functions")
    cell = logic.CELLS["jl_rep_full_1"]
    found = {(arc.related, arc.output, arc.sense) for arc in logic.arcs(cell, [("A", "A_N")])}
    assert found == {("A_N", "Z", "negative_unate"), ("A", "Z_N", "negative_unate")}


def test_side_inputs_and_senses():
    print("an AND gate has a side state for each arc, and a pair flips the sense of its partner")
    gate = logic.Logic(title="and", inputs=("A", "B", "B_N"), outputs={"Y": "A & B_N"}, grid=logic.REPEATER_GRID)
    found = {(arc.related, arc.sense, arc.side) for arc in logic.arcs(gate, [("B", "B_N")])}
    assert found == {("A", "positive_unate", (("B", 0), ("B_N", 1))),
                     ("B_N", "positive_unate", (("A", 1),))}


def test_unknown_name_in_function():
    print("a function that names no input")
    with pytest.raises(logic.LogicError, match="not an input"):
        logic.evaluate("!C", {"A": 1})


def test_missing_liberty(tmp_path):
    print("a missing Liberty file")
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.read_table(str(tmp_path / "none.lib"), "jl_rep_full_1", "Z", "A_N", "cell_rise")
