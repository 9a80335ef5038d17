"""The kit's antenna deck on a block

The hand case is jl_rep_full_1 with one Metal2 wire, 0.2 um wide, on input A
and nothing else on the net. The gates on A are one inverter of 4 um NMOS and
8 um PMOS at 0.13 um, 1.56 um2, and the deck's cumulative limit is 200 times
the gate area, so the limit lies near 200 * 1.56 um2 / 0.2 um = 1560 um of wire,
less the cell's own metal on A. A wire of 1530 um must pass and one of 1575 um
must fail, at each of the 16 gate fingers on A.
"""
import os
import shutil

import klayout.db as db
import pytest

from jibeline import layers
from jibeline.blockcheck import antennadeck
from jibeline.blockcheck.deffile import BlockError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLEAN = os.path.join(ROOT, "tests", "fixtures", "antenna_deck_clean.lyrdb")
ITEM = """  <item>
   <tags/>
   <category>'{rule}'</category>
   <cell>jl_lanes</cell>
   <visited>false</visited>
   <multiplicity>1</multiplicity>
   <values>
    <value>polygon: (0,0;0,1;1,1;1,0)</value>
   </values>
  </item>
"""


def _with_items(tmp_path, *rules):
    text = open(CLEAN).read().replace(" <items>\n", " <items>\n" + "".join(ITEM.format(rule=r) for r in rules))
    path = tmp_path / "report.lyrdb"
    path.write_text(text)
    return path


def test_clean_report_counts_nothing():
    assert antennadeck.count(CLEAN) == (0, {})


def test_items_are_counted_by_rule(tmp_path):
    report = _with_items(tmp_path, "Ant.b_Metal2", "Ant.b_Metal5", "Ant.b_Metal2")
    assert antennadeck.count(report) == (3, {"Ant.b_Metal2": 2, "Ant.b_Metal5": 1})


@pytest.mark.parametrize("edits, message", [
    ([("</report-database>", "")], "not a report database"),
    ([(" <items>\n </items>\n", "")], "no categories or no items"),
    ([("<report-database>", "<other-database>"), ("</report-database>", "</other-database>")],
     "not a report database"),
])
def test_garbled_report_fails(tmp_path, edits, message):
    text = open(CLEAN).read()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "garbled.lyrdb"
    path.write_text(text)
    with pytest.raises(BlockError, match=message):
        antennadeck.count(path)


def test_item_of_an_unknown_rule_fails(tmp_path):
    with pytest.raises(BlockError, match="unknown rule"):
        antennadeck.count(_with_items(tmp_path, "Ant.z"))


def test_missing_report_and_gds_fail(tmp_path, monkeypatch):
    with pytest.raises(BlockError, match="no such report"):
        antennadeck.count(tmp_path / "none.lyrdb")
    with pytest.raises(BlockError, match="no such GDS"):
        antennadeck.run(tmp_path / "none.gds", "top", tmp_path / "run")
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BlockError, match="PDK_ROOT is not set"):
        antennadeck.run(gds, "top", tmp_path / "run")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BlockError, match="no antenna deck runner"):
        antennadeck.run(gds, "top", tmp_path / "run")


def _wired(built, tmp_path, length_um):
    gds, _ = built
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell("jl_rep_full_1")
    top = layout.create_cell("antenna_case")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # Run a wire up from the top of the A bar
    metal2 = layout.layer(*layers.METAL2)
    top.shapes(metal2).insert(db.DBox(4.94, 3.13, 5.14, 3.33 + length_um))
    path = tmp_path / f"antenna_{length_um}.gds"
    layout.write(str(path))
    return path


def _deck(built, tmp_path, length_um):
    if shutil.which("klayout") is None:
        pytest.fail("klayout is missing")
    print(f"antenna deck on a {length_um} um wire")
    return antennadeck.run(_wired(built, tmp_path, length_um), "antenna_case", tmp_path / "run")


def test_wire_short_of_the_hand_limit_passes(built, tmp_path):
    assert _deck(built, tmp_path, 1530) == (0, {})


def test_wire_past_the_hand_limit_fails(built, tmp_path):
    total, by_rule = _deck(built, tmp_path, 1575)
    assert by_rule["Ant.b_Metal2"] == 16
    assert total == sum(by_rule.values())
