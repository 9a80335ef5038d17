import os

import pytest

from jibeline.study import clone, frontend

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "clone_cell.spice")
EXTRACTED_PLAN = os.path.join(ROOT, "study", "frontend_extracted.toml")
# The sizes of the small cell in tests/cases/clone_cell.spice
BASE = {"lt": "1.1u", "wan": "2u", "wap": "4u", "watn": "1u", "watp": "2u", "wrn": "1u", "wrp": "2u",
        "wsn": "4u", "wsp": "8u", "wdn": "4u", "wdp": "8u", "lan": "0.13u", "lap": "0.13u"}


def text():
    with open(CASE) as handle:
        return handle.read()


def instances(netlist):
    found = {}
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = dict(word.split("=", 1) for word in words if "=" in word)
    return found


def test_base_sizes_give_the_netlist_back():
    print("a clone with the base's sizes is the extracted netlist, line for line")
    assert clone.clone(text(), BASE, {}).splitlines() == text().splitlines()


def test_lengths_and_fingers_by_hand():
    print("lan 0.52u on both NMOS pair instances only; wdn 3u is 6 fingers of 0.5 um, shared 7:1 as 5 and 1;"
          " wan 3u is 6 fingers, shared 3:1 as 5 and 1 (4.5 and 1.5, the tie to the first); lt 2.2u on the termination")
    found = instances(clone.clone(text(), BASE, {"lan": "0.52u", "wdn": "3u", "wan": "3u", "lt": "2.2u"}))
    assert [found[name]["l"] for name in ("X1", "X2", "X3", "X4")] == ["0.52u", "0.52u", "0.13u", "0.13u"]
    assert (found["X10"]["m"], found["X11"]["m"]) == ("5", "1")
    assert (found["X1"]["m"], found["X2"]["m"]) == ("5", "1")
    assert found["X12"]["m"] == "8" and found["X3"]["m"] == "4"
    assert found["X13"]["l"] == "2.2u" and found["X13"]["w"] == "0.5u"


@pytest.mark.parametrize("counts, total, expected", [
    ([73, 1], 69, [68, 1]),
    ([1, 73], 69, [1, 68]),
    ([3, 2, 1], 8, [4, 3, 1]),
    ([1, 2, 3], 8, [1, 3, 4]),
    ([3, 1], 2, [1, 1]),
])
def test_share_keeps_proportions_in_either_order(counts, total, expected):
    print("fingers are shared in proportion whichever instance comes first, every instance keeping one")
    assert clone.share(counts, total) == expected


def test_share_of_too_few_fingers_fails():
    with pytest.raises(clone.CloneError, match="can't fill"):
        clone.share([3, 1, 1], 2)


@pytest.mark.parametrize("sizes, match", [
    ({"wdn": "3.25u"}, "whole number"),
    ({"lx": "1u"}, "not a size of the cell"),
    ({"lan": "0.52"}, "not a size"),
])
def test_sizes_the_drawing_cannot_take_fail(sizes, match):
    with pytest.raises(clone.CloneError, match=match):
        clone.clone(text(), BASE, sizes)


@pytest.mark.parametrize("old, new, match", [
    ("m=7", "m=6", "fingers"),
    ("m=7", "m=x", "not a count"),
    ("X13 A_N A VSS rhigh l=1.1u w=0.5u b=0", "", "terminations"),
    ("X13 A_N A VSS rhigh l=1.1u", "X13 A_N A VSS rhigh l=2u", "termination is l=2u"),
    ("X6 rn on VSS", "X6 rn zz VSS", "no size of the cell names"),
    ("pre_layout=0 m=3", "pre_layout m=3", "not a parameter"),
    ("X1 on A snn VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u",
     "X1 on A snn VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.26u", "base's lan"),
    ("X8 dn rn VSS VSS sg13_lv_nmos", "X8 dn rn VSS VSS nmos_other", "neither a MOS"),
])
def test_netlist_not_of_the_base_fails(old, new, match):
    print("a netlist that is not the base's drawing, or that can't be read, is refused")
    garbled = text().replace(old, new, 1)
    assert garbled != text()
    with pytest.raises(clone.CloneError, match=match):
        clone.clone(garbled, BASE, {"lan": "0.52u"})


def test_empty_netlist_fails():
    with pytest.raises(clone.CloneError, match="no MOS"):
        clone.clone(".subckt jl_rep_low_1 A\nX13 A_N A VSS rhigh l=1.1u w=0.5u b=0\n.ends\n", BASE, {})


def test_extracted_plan_reads_and_writes_a_clone(tmp_path):
    print("the extracted plan reads; a setting's clone is written, and the reference's check refuses another netlist")
    plan = frontend.read_plan(EXTRACTED_PLAN)
    assert plan["form"] == "extracted"
    plan = {**plan, "base": BASE}
    setting = {"name": "ln4", "params": {"lan": "0.52u"}}
    path = frontend.write_wrapper(plan, setting, CASE, str(tmp_path / "ln4"))
    with open(path) as handle:
        written = handle.read()
    assert written.startswith("* jl_rep_low_1, a clone of")
    assert instances(written)["X1"]["l"] == "0.52u"
    frontend.check_clone(plan, {"name": "drawn", "params": {}}, CASE)
    with pytest.raises(frontend.FrontEndError, match="not the extracted netlist"):
        frontend.check_clone(plan, setting, CASE)


def test_unknown_form_fails(tmp_path):
    with open(EXTRACTED_PLAN) as handle:
        plan = handle.read().replace('form = "extracted"', 'form = "layout"')
    path = tmp_path / "plan.toml"
    path.write_text(plan)
    with pytest.raises(frontend.FrontEndError, match="form"):
        frontend.read_plan(str(path))
