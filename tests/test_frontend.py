import os

import pytest

from jibeline import corners
from jibeline.bench import link, offset
from jibeline.study import frontend, stages

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLAN = os.path.join(ROOT, frontend.PLAN)

# A front end of known parts, under the hierarchy of the study's wrapper, so the bench finds its output node
STANDIN = """* stand-in front end with 50 fF from A to VSS, 10 fF from A to A_N and a gain of 20
.subckt standin_core A A_N Z Z_N VBN VDD VSS
rt A A_N 3.9k
ca A VSS 50f
cab A A_N 10f
eop OP 0 A A_N 20
rop OP 0 1k
rz VDD Z 5k
rzn Z_N VSS 5k
rdd VDD VSS 10k
.ends standin_core
.subckt standin_mid A A_N Z Z_N VBN VDD VSS
XC A A_N Z Z_N VBN VDD VSS standin_core
.ends standin_mid
.subckt jl_rep_low_1 A A_N Z Z_N VBN VDD VSS
XC A A_N Z Z_N VBN VDD VSS standin_mid
.ends jl_rep_low_1
"""


def plan_text(**changes):
    """The project's plan with top-level keys replaced, as TOML text."""
    with open(PLAN) as handle:
        lines = handle.read().splitlines()
    for key, value in changes.items():
        found = [k for k, line in enumerate(lines) if line.startswith(f"{key} = ")]
        assert len(found) == 1
        lines[found[0]] = f"{key} = {value}"
    return "\n".join(lines) + "\n"


def test_plan_of_the_project_reads():
    print("the project's plan reads, with the drawn cell as its reference")
    plan = frontend.read_plan(PLAN)
    reference = next(setting for setting in plan["setting"] if setting["name"] == plan["reference"])
    assert frontend.sizes(plan, reference) == plan["base"]
    assert frontend.gate_area(plan, reference) == pytest.approx(1.0)


@pytest.mark.parametrize("text", [
    plan_text(samples="1"),
    plan_text(samples='"200"'),
    plan_text(offset_mv="6.2"),
    plan_text(offset_mv="9"),
    plan_text(step_mv="0"),
    plan_text(reference='"none"'),
    plan_text(link_conditions="[]"),
    plan_text(lt='"1.1"'),
    plan_text(lt="1.1"),
    plan_text(lt='"-1.1u"'),
    plan_text().replace('params = {lan = "0.26u", lap = "0.26u"}', 'params = {lx = "0.26u"}'),
    plan_text().replace('lap = "0.13u"\n', ""),
    plan_text().replace('name = "l2"', 'name = "drawn"'),
    plan_text().replace("segment_mm = 2\n", ""),
    plan_text().replace("[base]", "[base"),
])
def test_plan_garbled_fails(text, tmp_path):
    print("a plan with a bad count, grid, reference, length, parameter or name, or a missing key, fails")
    path = tmp_path / "plan.toml"
    path.write_text(text)
    with pytest.raises(frontend.FrontEndError):
        frontend.read_plan(str(path))


def test_plan_missing_fails(tmp_path):
    with pytest.raises(frontend.FrontEndError, match="missing"):
        frontend.read_plan(str(tmp_path / "none.toml"))


def test_gate_area_by_hand():
    print("NMOS 3/0.52 and PMOS 6/0.26 against 3/0.13 and 6/0.13: (1.56 + 1.56) / 1.17 = 2.67")
    plan = frontend.read_plan(PLAN)
    assert frontend.gate_area(plan, {"params": {"lan": "0.52u", "lap": "0.26u"}}) == pytest.approx(3.12 / 1.17)
    assert frontend.gate_area(plan, {"params": {"wan": "6u", "wap": "12u", "lan": "0.26u", "lap": "0.26u"}}) == \
        pytest.approx(4.0)


def test_held_difference_at_both_corners():
    print("the held difference is 226 mV at 1.2 V and 167 mV at 1.08 V")
    assert frontend.held_v(1.2) == pytest.approx(0.226)
    assert frontend.held_v(1.08) == pytest.approx(0.167)


def test_pin_figures_of_a_standin(tmp_path):
    print("stand-in at ss 125 C: 50 fF to VSS and 10 fF to A_N give 70 fF at both states, 1.08 V over 10 kohm "
          "gives 108 uA, and the gain is 20")
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STANDIN)
    corner = corners.corner("slow_1p08V_125C")
    deck = os.path.join(ROOT, offset.DECK)
    found = frontend.pin_figures(str(netlist), corner, corner.temp, str(tmp_path / "pin"), deck)
    print(f"  {found}")
    assert found["cin_cross_ff"] == pytest.approx(70, rel=1e-3)
    assert found["cin_held_ff"] == pytest.approx(70, rel=1e-3)
    assert found["current_ua"] == pytest.approx(108, rel=1e-3)
    assert found["gain"] == pytest.approx(20, rel=1e-3)


def test_pin_figures_without_the_output_node_fail(tmp_path):
    print("a cell without the amplifier's output node gives no gain, and the run fails")
    netlist = tmp_path / "standin.spice"
    netlist.write_text(STANDIN.replace("eop OP 0", "eop OQ 0").replace("rop OP 0", "rop OQ 0"))
    corner = corners.corner("slow_1p08V_125C")
    deck = os.path.join(ROOT, offset.DECK)
    with pytest.raises(stages.StageError):
        frontend.pin_figures(str(netlist), corner, corner.temp, str(tmp_path / "pin"), deck)


def test_pin_lines_need_the_deck_sources(tmp_path):
    print("a deck without its difference source or its load can't carry the pin bench")
    source = open(os.path.join(ROOT, offset.DECK)).read()
    corner = corners.corner("slow_1p08V_125C")
    for name, text in (("no_source", source.replace("vd D 0 0\n", "")),
                       ("no_load", source.replace("xload Z Z_N", "xl Z Z_N"))):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(text)
        with pytest.raises(frontend.FrontEndError, match="0 lines"):
            frontend.pin_lines("cells.spice", corner, 125, str(deck))


def test_reference_is_the_drawn_cell(tmp_path):
    print("the plan's reference is the drawn schematic; input pairs 10 nm longer are not")
    plan = frontend.read_plan(PLAN)
    table = corners.read()
    source = os.path.join(ROOT, "study", plan["netlist"])
    drawn = os.path.join(ROOT, frontend.DRAWN)
    reference = next(setting for setting in plan["setting"] if setting["name"] == plan["reference"])
    found = frontend.check_same(plan, reference, source, table, str(tmp_path / "same"), drawn=drawn)
    print(f"  {found}")
    with pytest.raises(frontend.FrontEndError, match="is not"):
        frontend.check_same(plan, {"name": "longer", "params": {"lan": "0.14u"}}, source, table,
                            str(tmp_path / "longer"), drawn=drawn)


def threshold(limit_mv, strict=False):
    """Lost bits of a stand-in link that keeps every bit up to limit_mv, and counts the runs."""
    tried = []

    def lost_at(offset_mv):
        tried.append(offset_mv)
        kept = offset_mv < limit_mv if strict else offset_mv <= limit_mv
        return 0 if kept else 3
    return lost_at, tried


@pytest.mark.parametrize("limit, strict, expected", [
    (4.2, False, 4.0),
    (6.5, False, 6.5),
    (6.0, False, 6.0),
    (6.0, True, 5.5),
    (0.5, True, 0.0),
    (0.5, False, 0.5),
    (8.0, False, 8.0),
    (20.0, False, 8.0),
])
def test_search_finds_a_known_threshold(limit, strict, expected):
    print(f"a link that keeps every bit {'below' if strict else 'up to'} {limit} mV keeps {expected} mV on the "
          "0.5 mV grid, in at most five runs")
    lost_at, tried = threshold(limit, strict)
    found, counts = frontend.largest_kept(lost_at, 6, 0.5, 8)
    assert found == expected
    assert tried[0] == 6 and len(tried) <= 5
    assert set(counts) == set(tried)


def test_search_in_both_senses_takes_the_lesser():
    print("+ keeps 4.5 mV and - keeps 6.5 mV, and the other way round: both senses keep 4.5 mV")
    kept = {}
    for sense, limit in (("pos", 4.5), ("neg", 6.5)):
        kept[sense], _ = frontend.largest_kept(threshold(limit)[0], 6, 0.5, 8)
    assert frontend.tolerated(kept) == 4.5
    assert frontend.tolerated({"pos": kept["neg"], "neg": kept["pos"]}) == 4.5


@pytest.mark.parametrize("lost", [None, -1, True, "3", 1.0])
def test_search_with_a_garbled_count_fails(lost):
    with pytest.raises(frontend.FrontEndError, match="lost"):
        frontend.largest_kept(lambda offset_mv: lost, 6, 0.5, 8)


@pytest.mark.parametrize("first, step, top", [(6.2, 0.5, 8), (6, 0.5, 8.3), (9, 0.5, 8), (6, 0, 8), (0, 0.5, 8)])
def test_search_off_its_grid_fails(first, step, top):
    with pytest.raises(frontend.FrontEndError, match="grid"):
        frontend.largest_kept(lambda offset_mv: 0, first, step, top)


@pytest.mark.parametrize("found", [{"pos": 4.5}, {"neg": 4.5}, {"pos": 4.5, "neg": None}, {"pos": -0.5, "neg": 1}])
def test_missing_or_garbled_sense_fails(found):
    with pytest.raises(frontend.FrontEndError):
        frontend.tolerated(found)


def test_spread_and_systematic_of_the_samples():
    print("samples of -2, 0 and 2 mV and 0.1 mV without mismatch; a sample without a figure spoils its group")
    context = {}
    results = [(("offset", "a", "c", seed, context), {"offset_mv": value, "seconds": 1.0}, "")
               for seed, value in ((None, 0.1), (1, -2.0), (2, 0.0), (3, 2.0))]
    results.append((("offset", "b", "c", 1, context), {"seconds": 1.0}, "no figure"))
    results.append((("offset", "b", "c", 2, context), {"offset_mv": 1.0, "seconds": 1.0}, ""))
    found = frontend.spreads(results)
    assert found[("a", "c")]["sigma_mv"] == pytest.approx(2)
    assert (found[("a", "c")]["low_mv"], found[("a", "c")]["high_mv"]) == (pytest.approx(-6), pytest.approx(6))
    assert found[("a", "c")]["systematic_mv"] == 0.1 and found[("a", "c")]["offset_s"] == 4.0
    assert "1 offset runs gave no figure" in found[("b", "c")]["error"]


def test_worst_offset_in_both_orders():
    print("-5 / +3 mV and -3 / +5 mV both give 5 mV; a missing condition gives none")
    plan = {"offset_conditions": ["x", "y"]}
    for low, high in ((-5.0, 3.0), (-3.0, 5.0)):
        figures = {("a", "x"): {"low_mv": low, "high_mv": high}, ("a", "y"): {"low_mv": -1.0, "high_mv": 1.0}}
        assert frontend.worst_offset(figures, plan, "a") == 5.0
    assert frontend.worst_offset({("a", "x"): {"low_mv": -1.0, "high_mv": 1.0}}, plan, "a") is None


def test_link_figures_sum_the_cases():
    print("lost bits add over the cases, and the idle swing is the lesser of the two in both orders")
    for first, second in ((80.0, 95.0), (95.0, 80.0)):
        figures = {"prbs": {"delay_ps": 1300.0, "delay_max_ps": 1400.0, "swing_mv": 66.0, "energy_fj": 1700.0,
                            "lost_bits": 2},
                   "idle0": {"swing_mv": first, "lost_bits": 1}, "idle1": {"swing_mv": second, "lost_bits": 0}}
        found = frontend.link_figures(figures, {"window_ps": 800.0, "sample_ps": 0.0})
        assert found["lost_bits"] == 3 and found["swing_idle_mv"] == 80.0 and found["swing_mv"] == 66.0


def test_table_missing_or_garbled_fails(tmp_path):
    print("a missing table, a garbled number and a header without a column fail")
    with pytest.raises(frontend.FrontEndError, match="missing"):
        frontend.read_table(str(tmp_path / "none.csv"))
    names = frontend.KEYS + frontend.COLUMNS + ("error",)
    row = ["drawn", "slow_1p08V_125C", "85"] + ["1"] * len(frontend.COLUMNS) + [""]
    path = tmp_path / "table.csv"
    path.write_text(",".join(names) + "\n" + ",".join(row) + "\n")
    assert frontend.read_table(str(path))[0]["sigma_mv"] == 1.0
    row[4] = "1.2.3"
    path.write_text(",".join(names) + "\n" + ",".join(row) + "\n")
    with pytest.raises(frontend.FrontEndError, match="not a number"):
        frontend.read_table(str(path))
    path.write_text(",".join(names[:-2]) + "\n")
    with pytest.raises(frontend.FrontEndError, match="lacks"):
        frontend.read_table(str(path))


def test_document_of_a_small_table(tmp_path):
    print("the document names the command and commit, and a setting outside the plan fails")
    plan = frontend.read_plan(PLAN)
    names = frontend.KEYS + frontend.COLUMNS + ("error",)
    row = dict.fromkeys(names, "")
    row.update({"setting": "drawn", "corner": "slow_1p08V_125C", "temp_c": 85.0, "sigma_mv": 3.5, "low_mv": -10.8,
                "high_mv": 10.5, "lost_pos_bits": 12.0, "lost_neg_bits": 8.0, "tolerated_pos_mv": 2.5,
                "tolerated_neg_mv": 3.0, "tolerated_mv": 2.5})
    seconds = dict.fromkeys(frontend.PARTS, 10.0)
    text = frontend.document_text(plan, [row], "abc1234", seconds)
    assert "python -m jibeline.study.frontend table" in text and "commit abc1234" in text
    assert "-10.80 / 10.50" in text and "12 / 8" in text
    with pytest.raises(frontend.FrontEndError, match="not in the plan"):
        frontend.document_text(plan, [dict(row, setting="other")], "abc1234", seconds)


def test_merge_keeps_the_settings_not_run():
    print("a run of l2 replaces l2's rows and keeps drawn's, in the plan's order; a setting outside the plan fails")
    plan = frontend.read_plan(PLAN)
    names = frontend.KEYS + frontend.COLUMNS + ("error",)
    kept = []
    for name in ("l2", "drawn"):
        row = dict.fromkeys(names, "")
        row.update({"setting": name, "corner": "slow_1p08V_125C", "temp_c": 85.0, "sigma_mv": 9.0})
        kept.append(row)
    new = [{"setting": "l2", "corner": "slow_1p08V_125C", "temp_c": 85.0, "sigma_mv": 2.5, "errors": []}]
    found = frontend.merged(new, kept, plan)
    assert [(row["setting"], row["sigma_mv"]) for row in found] == [("drawn", 9.0), ("l2", 2.5)]
    assert found[0]["mean_mv"] is None and found[0]["errors"] == []
    with pytest.raises(frontend.FrontEndError, match="not in the plan"):
        frontend.merged(new, [dict(kept[0], setting="other")], plan)


def test_merged_table_names_both_runs(tmp_path):
    print("a merging run's first line keeps the table's own command and adds its own, with its settings")
    from types import SimpleNamespace
    table = tmp_path / "table.csv"
    table.write_text("# written by python -m jibeline.study.frontend run on the tree of commit aaaaaaa\nsetting\n")
    args = SimpleNamespace(merge=True, only=["ln6", "lt13"], commit="bbbbbbb")
    assert frontend.run_generator(args, str(table)) == (
        "python -m jibeline.study.frontend run on the tree of commit aaaaaaa, then run --merge --only ln6 "
        "--only lt13 on the tree of commit bbbbbbb")
    table.write_text("setting\n")
    with pytest.raises(frontend.FrontEndError, match="first line"):
        frontend.run_generator(args, str(table))
    with pytest.raises(frontend.FrontEndError, match="missing"):
        frontend.run_generator(args, str(tmp_path / "none.csv"))
