"""Routed-shield check tests"""
import os

import pytest

from jibeline.blockcheck import shields

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "shields_pair.def")

CLEAN = {"mid_n": 0.0, "mid_p": 0.0, "out_n": 0.0, "out_p": 0.0}

BELOW_MID = "( 122435 5055 ) ( 330605 5055 )"
ABOVE_MID = "( 122435 6285 ) ( 330605 6285 )"
BELOW_OUT = "( 327955 5055 ) ( 446240 5055 )"
ABOVE_OUT = "( 327955 6285 ) ( 446240 6285 )"

# The shields of the two pairs overlap and merge into one piece on each side
BELOW = (5.055, 122.435, 446.24)
ABOVE = (6.285, 122.435, 446.24)

MID_TIES = [122580, 157230, 191880, 226530, 261180, 295830, 330460]
OUT_TIES = [328100, 367430, 406760, 446095]


@pytest.fixture(scope="module")
def case():
    with open(CASE) as handle:
        return handle.read()


def tie(x):
    """The VSS via stack at x from both shields down to the Metal1 rail."""
    return "\n      NEW ".join([
        f"Metal4 0 ( {x} 5055 ) Via4_XX",
        f"Metal4 0 ( {x} 6285 ) Via4_XX",
        f"Metal4 210 ( {x} 3635 ) ( {x} 6430 )",
        f"Metal3 0 ( {x} 3780 ) Via3_XX",
        f"Metal3 210 ( {x - 360} 3780 ) ( {x + 360} 3780 )",
        f"Metal2 0 ( {x} 3780 ) Via2_XX",
        f"Metal2 210 ( {x - 360} 3780 ) ( {x + 360} 3780 )",
        f"Metal1 0 ( {x} 3780 ) Via1_XX",
    ])


def edited(text, *changes):
    """The text with each (old, new) change made where old occurs once."""
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def moved_tie(text, old, new):
    return edited(text, (tie(old), tie(new)))


def without_tie(text, x):
    # The first stack of a wiring group follows "+ ROUTED" and the others "NEW"
    stack = tie(x)
    if f"+ ROUTED {stack}\n      NEW " in text:
        return edited(text, (f"+ ROUTED {stack}\n      NEW ", "+ ROUTED "))
    return edited(text, (f"      NEW {stack}\n", ""))


def shield_moved(line, y):
    """A shield line moved to the height y."""
    x1, _, x2, _ = line.replace("(", "").replace(")", "").split()
    return f"( {x1} {y} ) ( {x2} {y} )"


def run(tmp_path, capsys, text):
    path = tmp_path / "block.def"
    path.write_text(text)
    code = shields.main(["--def", str(path)])
    return code, capsys.readouterr().out.splitlines()


def test_clean_case_passes(case):
    assert shields.judge(case) == (CLEAN, [])


def test_command_passes_the_clean_case(capsys):
    assert shields.main(["--def", CASE]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "unshielded_um = 0.000" in lines
    assert lines[-1] == "shields: all 4 low-swing nets are shielded and every shield is tied"


def test_case_nets_and_escapes(case):
    special = shields.deffile.special_nets(case)
    assert shields.trace("mid_p", *special["mid_p"], []) == (5775, 5975, 123600, 328560, 470, 210)
    assert shields.trace("mid_n", *special["mid_n"], []) == (5365, 5565, 124080, 329040, 1300, 850)
    pins = [("Metal5", 449280, 5775, 450000, 5975)]
    assert shields.trace("out_p", *special["out_p"], pins) == (5775, 5975, 329520, 450000, 470, 0)


@pytest.mark.parametrize("above_start, tie_x, length", [(128130, 128275, 0.0), (128131, 128276, 0.001)])
def test_shield_short_of_the_escape(case, above_start, tie_x, length):
    # Shorten both shields at r1
    # The 0.47 um escape of mid_p lets its shield begin 4.53 um along the line.
    text = edited(case, (ABOVE_MID, f"( {above_start} 6285 ) ( 330605 6285 )"),
                  (BELOW_MID, "( 127500 5055 ) ( 330605 5055 )"))

    # Move the first tie in with the shields
    text = moved_tie(text, 122580, tie_x)
    assert shields.judge(text) == ({**CLEAN, "mid_p": length}, [])


def test_command_reports_a_net_just_over_its_escape(tmp_path, capsys, case):
    text = edited(case, (ABOVE_MID, "( 128131 6285 ) ( 330605 6285 )"),
                  (BELOW_MID, "( 127500 5055 ) ( 330605 5055 )"))
    code, lines = run(tmp_path, capsys, moved_tie(text, 122580, 128276))
    assert code == 1
    assert "shields: mid_p runs 0.001 um unshielded beyond its escapes" in lines
    assert "shields: mid_n runs 0.000 um unshielded beyond its escapes" in lines
    assert "unshielded_um = 0.001" in lines


@pytest.mark.parametrize("above, below, lengths", [
    (6290, 5055, {}),
    (6291, 5055, {"mid_p": 195.64, "out_p": 110.95}),
    (6284, 5055, {"mid_p": 195.64, "out_p": 110.95}),
    (6285, 5050, {}),
    (6285, 5049, {"mid_n": 197.11, "out_n": 111.3}),
])
def test_shield_spacing(case, above, below, lengths):
    # A net that loses its shield counts its whole route less 5 um at each end,
    # so mid_p gives 0.47 + (328.56 - 123.6) + 0.21 - 2 * 5 = 195.64 um
    assert 0.47 + (328.56 - 123.6) + 0.21 - 2 * 5 == pytest.approx(195.64, abs=1e-9)

    # Move the shields of both pairs
    text = edited(case, (ABOVE_MID, shield_moved(ABOVE_MID, above)),
                  (ABOVE_OUT, shield_moved(ABOVE_OUT, above)),
                  (BELOW_MID, shield_moved(BELOW_MID, below)),
                  (BELOW_OUT, shield_moved(BELOW_OUT, below)))
    nets, faults = shields.judge(text)
    assert nets == pytest.approx({**CLEAN, **lengths}, abs=1e-3)
    assert [net for net, length in nets.items() if length > 0] == sorted(lengths)
    assert faults == []


@pytest.mark.parametrize("x, faults", [
    (172580, []),
    (173580, [(*BELOW, "ties 51.000 um apart"), (*ABOVE, "ties 51.000 um apart")]),
])
def test_tie_pitch(case, x, faults):
    # Move the second tie away from the first
    assert shields.judge(moved_tie(case, 157230, x)) == (CLEAN, faults)


@pytest.mark.parametrize("x, faults", [
    (127435, []),
    (127436, [(*BELOW, "an end 5.001 um from its tie"), (*ABOVE, "an end 5.001 um from its tie")]),
])
def test_shield_end_beyond_its_tie(case, x, faults):
    # Move the first tie in from the shield ends
    assert shields.judge(moved_tie(case, 122580, x)) == (CLEAN, faults)


@pytest.mark.parametrize("kept, reason", [([226530], "1 ties"), ([], "0 ties")])
def test_shield_with_too_few_ties(case, kept, reason):
    # Remove the other ties
    text = case
    for x in MID_TIES + OUT_TIES:
        if x not in kept:
            text = without_tie(text, x)
    assert shields.judge(text) == (CLEAN, [(*BELOW, reason), (*ABOVE, reason)])


def test_tie_off_the_rail_is_not_a_tie(case):
    # Without its Via1 the stack at 226.53 um leaves 191.88 to 261.18 um untied
    text = edited(case, ("\n      NEW Metal1 0 ( 226530 3780 ) Via1_XX", ""))
    assert shields.judge(text) == (CLEAN, [(*BELOW, "ties 69.300 um apart"),
                                           (*ABOVE, "ties 69.300 um apart")])


def test_tie_cut_below_its_shield_is_not_a_tie(case):
    text = edited(case, ("( 226530 3635 ) ( 226530 6430 )", "( 226530 3635 ) ( 226530 6000 )"))
    assert shields.judge(text) == (CLEAN, [(*ABOVE, "ties 69.300 um apart")])


@pytest.mark.parametrize("above_end, below_end, tie_x, out_p, out_n, worst", [
    (442000, 443500, 441855, 3.0, 1.5, "3.000"),
    (443000, 441000, 440855, 2.0, 4.0, "4.000"),
])
def test_each_net_has_its_own_figure(tmp_path, capsys, case, above_end, below_end, tie_x, out_p, out_n, worst):
    # Stop the shields short of the pins
    text = edited(case, (ABOVE_OUT, f"( 327955 6285 ) ( {above_end} 6285 )"),
                  (BELOW_OUT, f"( 327955 5055 ) ( {below_end} 5055 )"))

    # Move the last tie in with them
    text = moved_tie(text, 446095, tie_x)
    assert shields.judge(text) == ({**CLEAN, "out_p": out_p, "out_n": out_n}, [])

    # Report both nets and the worse one
    code, lines = run(tmp_path, capsys, text)
    assert code == 1
    assert f"shields: out_p runs {out_p:.3f} um unshielded beyond its escapes" in lines
    assert f"shields: out_n runs {out_n:.3f} um unshielded beyond its escapes" in lines
    assert f"unshielded_um = {worst}" in lines


def test_shield_on_the_inner_side_does_not_count(case):
    # Move mid_n above mid_p and its upper shield
    text = edited(case, ("( 123935 5465 ) ( 329185 5465 )", "( 123935 6695 ) ( 329185 6695 )"),
                  ("( 124080 5465 ) Via4_XX", "( 124080 6695 ) Via4_XX"),
                  ("( 329040 5465 ) Via4_XX", "( 329040 6695 ) Via4_XX"),
                  ("( 329040 4470 ) ( 329040 5610 )", "( 329040 4470 ) ( 329040 6840 )"))
    assert shields.judge(text) == ({**CLEAN, "mid_p": 195.64, "mid_n": 197.11}, [])


def split_top_shield(case):
    """The case with a 1 um gap in the upper shield 1 to 2 um along mid_p, each
    side of the gap tied at 0.145 um from its end."""
    # Split the upper shield
    text = edited(case, (ABOVE_MID, "( 122435 6285 ) ( 124600 6285 )\n"
                                    "      NEW Metal5 200 ( 125600 6285 ) ( 330605 6285 )"))

    # Tie each side of the gap
    return edited(text, (tie(122580), "\n      NEW ".join([tie(122580), tie(124455), tie(125745)])))


def test_split_shield_is_tied(case):
    nets, faults = shields.judge(split_top_shield(case))
    assert faults == []
    assert {net: length for net, length in nets.items() if net != "mid_p"} == {
        "mid_n": 0.0, "out_n": 0.0, "out_p": 0.0}


def test_gap_within_the_escape_is_forgiven(case):
    # The gap is 1.47 to 2.47 um from the pin of r1 along the route
    assert shields.judge(split_top_shield(case)) == (CLEAN, [])


def test_shield_at_the_far_end_only_does_not_add_length(case):
    text = edited(case, (ABOVE_MID, shield_moved(ABOVE_MID, 6291)))
    assert shields.judge(text) == ({**CLEAN, "mid_p": 195.64}, [])


@pytest.mark.parametrize("cut, message", [
    ("END COMPONENTS", "no COMPONENTS section"),
    ("    - mid_p + USE SIGNAL", "no NETS section"),
    ("    - out_p ( PIN out_p ) ( r2 Z )", "no NETS section"),
])
def test_truncated_def_fails(case, cut, message):
    with pytest.raises(shields.BlockError, match=message):
        shields.judge(case[:case.index(cut)])


@pytest.mark.parametrize("old, new, message", [
    ("( 123600 5875 ) Via4_XX", "( 123600 5875 ) ( 1 2 ) Via4_XX", "mid_p: unparsed wire"),
    ("( 123455 5875 ) ( 328705 5875 )", "( 123455 5875 ) ( 328705 5876 )", "mid_p: a diagonal wire"),
    ("    - r2 jl_rep_low_1 + FIXED ( 226080 3780 ) N ;", "    - r2 jl_rep_low_1 + UNPLACED ;",
     "unplaced or unparsed component"),
    ("COMPONENTS 2 ;", "COMPONENTS 3 ;", "says 3 and holds 2"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "UNITS"),
    ("Via2_YX ;\n    - mid_p", "Via2_YX\n    - mid_p", "unparsed wire"),
    ("( 329040 4470 ) ( 329040 5610 )", "( 329040 4470 ) ( 329040 5400 )", "mid_n: no Metal4 under its via"),
    ("NEW Metal2 0 ( 329520 6345 ) Via2_YX", "NEW Metal2 0 ( 329520 6000 ) Via2_YX",
     "out_p: 0 vias from Metal3 down"),
    ("( 123455 5875 ) ( 328705 5875 )", "( 123455 5875 ) ( 200000 5875 )\n"
     "      NEW Metal5 200 ( 200500 5875 ) ( 328705 5875 )", "broken into 2 pieces"),
])
def test_garbled_def_fails(case, old, new, message):
    with pytest.raises(shields.BlockError, match=message):
        shields.judge(edited(case, (old, new)))


def test_command_reports_a_missing_def(tmp_path, capsys):
    assert shields.main(["--def", str(tmp_path / "none.def")]) == 1
    assert "No such file" in capsys.readouterr().err


def test_router_wiring_on_a_low_swing_net_fails(case):
    text = edited(case, ("    - mid_p ( r2 A ) ( r1 Z ) + USE SIGNAL ;",
                         "    - mid_p ( r2 A ) ( r1 Z ) + USE SIGNAL\n"
                         "      + ROUTED Metal5 ( 123455 5875 ) ( 328705 * ) ;"))
    with pytest.raises(shields.BlockError, match="mid_p carries the router's wiring"):
        shields.judge(text)


@pytest.mark.parametrize("entry", ["", "    - mid_n + USE SIGNAL ;\n"])
def test_low_swing_net_without_special_wiring_fails(case, entry):
    start = case.index("    - mid_n + USE SIGNAL")
    stop = case.index("    - mid_p + USE SIGNAL")
    with pytest.raises(shields.BlockError, match="mid_n has no special wiring"):
        shields.judge(case[:start] + entry + case[stop:])


def test_shield_net_without_wiring_fails(case):
    start = case.index("    - VSS ( * VSS ) + USE GROUND")
    stop = case.index("    - mid_n + USE SIGNAL")
    with pytest.raises(shields.BlockError, match="VSS has no special wiring"):
        shields.judge(case[:start] + "    - VSS ( * VSS ) + USE GROUND ;\n" + case[stop:])


def test_block_without_low_swing_nets_fails(case):
    with pytest.raises(shields.BlockError, match="no low-swing net in the block"):
        shields.judge(case.replace("jl_rep_low_1", "jl_rep_full_1"))
