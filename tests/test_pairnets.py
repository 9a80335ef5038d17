"""Pair-net check tests"""
import os

import pytest

from jibeline.blockcheck import pairnets

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SMALL = os.path.join(ROOT, "tests", "cases", "pairnets_small.v")
# The flow's 6_final.v of jl_lanes, copied as a case
LANES = os.path.join(ROOT, "tests", "fixtures", "pairnets_jl_lanes.v")

R1 = " jl_rep_low_1 r1 (.A(mid_p),\n    .A_N(mid_n),\n"


@pytest.fixture(scope="module")
def case():
    with open(SMALL) as handle:
        return handle.read()


def faults_of(text):
    return pairnets.check(pairnets.read_netlist(text))


def test_small_block_passes(case):
    assert faults_of(case) == (6, [])


def test_routed_lanes_pass():
    assert pairnets.check(pairnets.read_file(LANES)) == (56, [])


def test_buffer_on_one_line_of_a_pair_fails(case):
    text = case.replace("    .Z(mid_p),", "    .Z(cut_p),").replace(
        "endmodule", " sg13g2_buf_4 b1 (.A(cut_p),\n    .X(mid_p));\nendmodule")
    count, faults = faults_of(text)
    assert count == 7
    assert "pair net cut_p reaches b1 (sg13g2_buf_4) pin A, which is not a jibeline pair cell" in faults
    assert "pair net mid_p reaches b1 (sg13g2_buf_4) pin X, which is not a jibeline pair cell" in faults


def test_buffer_on_a_logic_net_passes(case):
    text = case.replace(".A(en_in)", ".A(en_mid)").replace(
        "endmodule", " sg13g2_buf_4 b1 (.A(en_in),\n    .X(en_mid));\nendmodule")
    assert faults_of(text) == (6, [])


def test_double_drop_into_full_swing_fails(case):
    text = case.replace("jl_rep_full_1 r0", "jl_rep_low_1 r0").replace(
        "jl_rep_low_1 r1", "jl_rep_full_1 r1")
    assert faults_of(text) == (6, [
        "pair net mid_n carries double from r0 Z_N into r1 A_N (jl_rep_full_1), which accepts full",
        "pair net mid_p carries double from r0 Z into r1 A (jl_rep_full_1), which accepts full",
    ])


def test_single_drop_into_double_drop_fails(case):
    text = case.replace("jl_rep_full_1 r0", "jl_rep_half_1 r0")
    count, faults = faults_of(text)
    assert ("pair net mid_p carries single from r0 Z into r1 A (jl_rep_low_1), "
            "which accepts full and double") in faults
    assert len([f for f in faults if "into r1" in f]) == 2


def test_single_drop_into_its_receiver_passes(case):
    text = case.replace("jl_rep_full_1 r0", "jl_rep_half_1 r0").replace(
        R1 + "    .VBN(VBN),\n    .Z(out_p),\n    .Z_N(out_n));",
        " jl_rx_1 r1 (.A(mid_p),\n    .A_N(mid_n),\n    .VBN(VBN),\n    .Y(out_p));")
    assert faults_of(text) == (4, [])


def test_two_drivers_fail(case):
    text = case.replace("endmodule", " jl_rep_full_1 r2 (.A(in_p),\n    .A_N(in_n),\n"
                        "    .Z(mid_p),\n    .Z_N(mid_n));\nendmodule")
    assert faults_of(text) == (6, ["pair net mid_n has 2 drivers: r0 Z_N, r2 Z_N",
                                   "pair net mid_p has 2 drivers: r0 Z, r2 Z"])


def test_no_driver_fails(case):
    text = case.replace("    .A_N(in_n),", "    .A_N(loose_n),")
    assert faults_of(text) == (6, ["pair net loose_n has no driver"])


def test_split_pair_fails(case):
    text = case.replace(R1, R1.replace(".A_N(mid_n)", ".A_N(in_n)")).replace(
        "endmodule", " jl_rep_full_1 r2 (.A(in_p),\n    .A_N(mid_n),\n    .Z(far_p),\n"
        "    .Z_N(far_n));\n jl_rx_low_1 r3 (.A(far_p),\n    .A_N(far_n));\nendmodule")
    assert faults_of(text) == (8, ["r0 (jl_rep_full_1) splits its pair: Z reaches r1 and Z_N reaches r2"])


def test_unknown_jibeline_cell_fails(case):
    text = case.replace("jl_rep_low_1 r1", "jl_rep_low_9 r1")
    assert faults_of(text) == (6, ["r1: jl_rep_low_9 is not in the level table"])


def test_pair_net_on_a_bias_pin_fails(case):
    text = case.replace(R1 + "    .VBN(VBN),", R1 + "    .VBN(mid_n),")
    assert faults_of(text) == (6, [
        "pair net mid_n reaches pin VBN of r1 (jl_rep_low_1), which is not a pair pin"])


@pytest.mark.parametrize("old, new, fault", [
    ("    .A_N(in_n),", "    .A_N(1'b0),", "pair net at r0 A_N is tied to 1'b0"),
    ("    .A_N(in_n),", "", "r0 (jl_rep_full_1): pair pin A_N is not connected"),
    (R1, R1.replace("mid_n", "mid_p"), "pair net mid_p holds both A and A_N of r1"),
    ("    .Z(out_p),\n    .Z_N(out_n));", "    .Z(open_p),\n    .Z_N(open_n));",
     "pair net open_n from r1 Z_N reaches no receiver and no block output"),
    (" input in_n;", " inout in_n;",
     "pair net in_n reaches inout port in_n, whose direction this check can't tell"),
])
def test_other_faults_of_a_pair_pin(case, old, new, fault):
    assert old in case
    assert fault in faults_of(case.replace(old, new))[1]


def test_assign_and_escaped_names_join_nets(case):
    text = case.replace("mid_p", "\\mid[0] ").replace("    .Z(out_p),", "    .Z(end_p),").replace(
        "endmodule", " assign out_p = end_p;\nendmodule")
    assert faults_of(text) == (6, [])


@pytest.mark.parametrize("old, new, message", [
    ("    .Z_N(out_n));\n sg13g2", "    .Z_N(out_n),\n sg13g2", "named connection"),
    ("    .Z_N(out_n));\n sg13g2", "    .Z_N(out_n)\n sg13g2", "between connections expected and 'sg13g2_buf_4' found"),
    ("    .X(en_out));", "    .X(en_out)) @;", "line 28: unparsed text '@;'"),
    (".A(en_in),\n    .X(en_out)", "en_in, en_out", "named connection"),
    (" output en_out;\n", "", "differ in en_out"),
    ("endmodule", "", "no endmodule"),
    ("endmodule", "endmodule\nmodule other ();\nendmodule", "2 modules"),
    ("module small", "// small\nmodule small", None),
])
def test_garbled_netlist_fails(case, old, new, message):
    assert old in case
    if message is None:
        assert faults_of(case.replace(old, new)) == (6, [])
        return
    with pytest.raises(pairnets.PairNetError, match=message):
        faults_of(case.replace(old, new))


def test_truncated_netlist_fails(case):
    with pytest.raises(pairnets.PairNetError, match="ends inside a statement"):
        faults_of(case[:case.index("    .Z(out_p)")])


def test_missing_file_fails(tmp_path):
    with pytest.raises(pairnets.PairNetError, match="no such netlist"):
        pairnets.read_file(str(tmp_path / "none.v"))


@pytest.mark.parametrize("text, message", [
    ("", "no module"),
    ("// only a comment\n", "no module"),
    ("module empty ();\nendmodule\n", "module empty has no pair net"),
    ("module logic (a,\n    y);\n input a;\n output y;\n\n sg13g2_buf_4 b0 (.A(a),\n    .X(y));\n"
     "endmodule\n", "module logic has no pair net"),
])
def test_netlist_without_pair_nets_fails(text, message):
    with pytest.raises(pairnets.PairNetError, match=message):
        faults_of(text)


def test_command_passes_the_small_block(capsys):
    assert pairnets.main(["--verilog", SMALL]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "pairnets: 6 pair nets, 0 faults"


def test_command_lists_each_fault(tmp_path, case, capsys):
    path = tmp_path / "double.v"
    path.write_text(case.replace("jl_rep_full_1 r0", "jl_rep_low_1 r0").replace(
        "jl_rep_low_1 r1", "jl_rep_full_1 r1"))
    assert pairnets.main(["--verilog", str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3].startswith("pairnets: pair net mid_n carries double from r0 Z_N")
    assert lines[-2].startswith("pairnets: pair net mid_p carries double from r0 Z")
    assert lines[-1] == "pairnets: 6 pair nets, 2 faults"


def test_command_reports_a_read_error(tmp_path, capsys):
    assert pairnets.main(["--verilog", str(tmp_path / "none.v")]) == 1
    assert capsys.readouterr().err == f"pairnets: {tmp_path / 'none.v'}: no such netlist\n"
