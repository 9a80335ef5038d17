import os

import pytest

from jibeline.blockcheck import strips as blockcheck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "block_vbn.def")
LEF = os.path.join(ROOT, "lef", "jl_rep_full_1.lef")


@pytest.fixture(scope="module")
def case():
    with open(CASE) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def strips():
    cell, size, rect = blockcheck.read_strip(LEF)
    return {cell: (size, rect)}


def test_both_rows_reached(case, strips):
    assert blockcheck.unreached(case, strips) == (2, [])


def test_strip_end_on_the_wire_end_passes(case, strips):
    # r1 spans x 30000 to 40560; a strip ending exactly there still holds it
    text = case.replace("( 5000 10670 ) ( 50000 10670 )", "( 30000 10670 ) ( 40560 10670 )")
    assert blockcheck.unreached(text, strips) == (2, [])


@pytest.mark.parametrize("wire", ["( 30001 10670 ) ( 50000 10670 )",
                                  "( 5000 10670 ) ( 40559 10670 )"])
def test_one_unit_short_of_either_end_fails(case, strips, wire):
    text = case.replace("( 5000 10670 ) ( 50000 10670 )", wire)
    assert blockcheck.unreached(text, strips) == (2, ["r1"])


def test_one_unit_off_in_height_fails(case, strips):
    # the strip of r0 is y 6790 to 6990; a wire 1 unit higher misses its foot
    text = case.replace("( 5000 6890 ) ( 50000 6890 )", "( 5000 6891 ) ( 50000 6891 )")
    assert blockcheck.unreached(text, strips) == (2, ["r0"])


@pytest.mark.parametrize("first, second, missing", [
    ("( 5000 10670 ) ( 35000 10670 )", "( 35000 10670 ) ( 50000 10670 )", []),
    ("( 35000 10670 ) ( 50000 10670 )", "( 5000 10670 ) ( 35000 10670 )", []),
    ("( 5000 10670 ) ( 35000 10670 )", "( 35001 10670 ) ( 50000 10670 )", ["r1"]),
    ("( 35001 10670 ) ( 50000 10670 )", "( 5000 10670 ) ( 35000 10670 )", ["r1"]),
])
def test_pieces_cover_only_where_they_meet(case, strips, first, second, missing):
    text = case.replace("( 5000 10670 ) ( 50000 10670 )",
                        f"{first}\n      NEW Metal3 200 + SHAPE STRIPE {second}")
    assert blockcheck.unreached(text, strips) == (2, missing)


def test_metal4_alone_does_not_reach(case, strips):
    text = case.replace("NEW Metal3 200 + SHAPE STRIPE ( 5000 6890 ) ( 50000 6890 )",
                        "NEW Metal4 200 + SHAPE STRIPE ( 5000 6890 ) ( 50000 6890 )")
    assert blockcheck.unreached(text, strips) == (2, ["r0"])


def test_flip_moves_an_off_centre_strip():
    # An off-centre strip 1.0 to 1.2 um in a 3.78 um cell lands at 2.58 to
    # 2.78 um when flipped, worked out from the cell's height
    assert blockcheck.place((0, 1.0, 10, 1.2), (10, 3.78), (0, 0), "N") == (0, 1.0, 10, 1.2)
    placed = blockcheck.place((0, 1.0, 10, 1.2), (10, 3.78), (5, 0), "FS")
    assert placed == pytest.approx((5, 2.58, 15, 2.78))
    placed = blockcheck.place((1, 1.0, 3, 1.2), (10, 3.78), (0, 0), "FN")
    assert placed == pytest.approx((7, 1.0, 9, 1.2))
    with pytest.raises(blockcheck.BlockError, match="orientation"):
        blockcheck.place((0, 1.0, 10, 1.2), (10, 3.78), (0, 0), "E")


def test_vbn_in_the_router_nets_fails(case, strips):
    text = case.replace("\nNETS 1 ;\n", "\nNETS 2 ;\n    - VBN ( r0 VBN ) + USE SIGNAL ;\n")
    with pytest.raises(blockcheck.BlockError, match="ordinary net"):
        blockcheck.unreached(text, strips)


@pytest.mark.parametrize("old, new, message", [
    ("NEW Metal3 0 + SHAPE STRIPE ( 25000 6890 ) via3_4_600_200_1_1_410_410",
     "NEW Metal3 0 + SHAPE STRIPE ( 25000 6890 ) ( 26000 7000 ) ( 1 2 )", "unparsed wire"),
    ("- r1 jl_rep_full_1 + FIXED ( 30000 8780 ) FS ;", "- r1 jl_rep_full_1 + UNPLACED ;",
     "unplaced or unparsed component"),
    ("COMPONENTS 3 ;", "COMPONENTS 4 ;", "says 4 and holds 3"),
    ("SPECIALNETS 1 ;\n    - VBN", "SPECIALNETS 1 ;\n    - VBIAS", "not in SPECIALNETS"),
    ("- VBN + NET VBN + SPECIAL", "- VBN + NET VBN", "special block pin"),
    ("END SPECIALNETS", "END SPECIAL", "no SPECIALNETS section"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "UNITS"),
    ("10670 ) via3_4_600_200_1_1_410_410 ;", "10670 ) via3_4_600_200_1_1_410_410",
     "without ';'"),
])
def test_garbled_def_fails(case, strips, old, new, message):
    assert old in case
    with pytest.raises(blockcheck.BlockError, match=message):
        blockcheck.unreached(case.replace(old, new), strips)


def test_cell_without_lef_fails(case):
    with pytest.raises(blockcheck.BlockError, match="no LEF strip"):
        blockcheck.unreached(case, {})


def test_block_without_jibeline_cells_fails(case, strips):
    text = case.replace("jl_rep_full_1", "sg13g2_fill_8")
    with pytest.raises(blockcheck.BlockError, match="no jibeline cell"):
        blockcheck.unreached(text, strips)


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(blockcheck.BlockError, match="no such LEF"):
        blockcheck.read_strip(str(tmp_path / "none.lef"))
    with open(LEF) as handle:
        text = handle.read()
    two_macros = tmp_path / "two_macros.lef"
    two_macros.write_text(text.replace("MACRO jl_rep_full_1", "MACRO jl_other\nEND jl_other\n\nMACRO jl_rep_full_1"))
    with pytest.raises(blockcheck.BlockError, match="one-macro"):
        blockcheck.read_strip(str(two_macros))
    bad = tmp_path / "bad.lef"
    bad.write_text(text.replace("RECT 0 1.79 10.56 1.99 ;", "RECT 0 1.79 10.56 ;"))
    with pytest.raises(blockcheck.BlockError, match="can not read"):
        blockcheck.read_strip(str(bad))
    two = tmp_path / "two.lef"
    two.write_text(text.replace("RECT 0 1.79 10.56 1.99 ;", "RECT 0 1.79 10.56 1.99 ;\n        RECT 0 2.5 1 2.7 ;"))
    with pytest.raises(blockcheck.BlockError, match="not one Metal3"):
        blockcheck.read_strip(str(two))


def test_command_reports_missing_def(tmp_path, capsys):
    assert blockcheck.main(["--def", str(tmp_path / "none.def"), LEF]) == 1
    assert "No such file" in capsys.readouterr().err


def test_command_names_the_cells_off_the_strips(tmp_path, case, capsys):
    path = tmp_path / "short.def"
    path.write_text(case.replace("( 5000 6890 ) ( 50000 6890 )", "( 12000 6890 ) ( 50000 6890 )"))
    assert blockcheck.main(["--def", str(path), LEF]) == 1
    assert "1 of 2 jibeline cells are off the VBN strips: r0" in capsys.readouterr().err
