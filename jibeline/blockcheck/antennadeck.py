"""Kit antenna deck on a block's GDS."""

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from jibeline.blockcheck.deffile import BlockError

DECK_RUNNER = "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


def count(report):
    """The violations of a KLayout report database, as (total, {rule: n})."""
    path = Path(report)
    if not path.is_file():
        raise BlockError(f"{report}: no such report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BlockError(f"{report}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise BlockError(f"{report}: not a report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise BlockError(f"{report}: no categories or no items section")
    rules = {name.text for name in categories.iter("name")}
    if not rules:
        raise BlockError(f"{report}: no rule ran")
    by_rule = {}
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in rules:
            raise BlockError(f"{report}: an item of the unknown rule {rule!r}")
        by_rule[rule] = by_rule.get(rule, 0) + 1
    return sum(by_rule.values()), by_rule


def run(gds, top, run_dir):
    """Run the kit's antenna deck on a GDS and count its violations."""
    if not Path(gds).is_file():
        raise BlockError(f"{gds}: no such GDS")
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise BlockError("PDK_ROOT is not set")
    runner = Path(kit) / DECK_RUNNER
    if not runner.is_file():
        raise BlockError(f"the kit has no antenna deck runner at {runner}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*_antenna.lyrdb"):
        old.unlink()
    command = [sys.executable, str(runner), f"--path={gds}", f"--topcell={top}", "--antenna_only",
               f"--run_dir={run_dir}"]
    with open(run_dir / "antenna_deck.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False)
    reports = list(run_dir.glob("*_antenna.lyrdb"))
    if len(reports) != 1:
        raise BlockError(f"the antenna deck wrote {len(reports)} reports in {run_dir}; see antenna_deck.log")
    return count(reports[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", required=True, help="the block's GDS")
    parser.add_argument("--top", required=True, help="its top cell")
    parser.add_argument("--run-dir", required=True, help="folder for the deck's logs and report")
    args = parser.parse_args(argv)
    try:
        print(f"antennadeck: running the kit's antenna deck on {args.gds}")
        total, by_rule = run(args.gds, args.top, args.run_dir)
    except (OSError, BlockError) as error:
        print(f"antennadeck: {error}", file=sys.stderr)
        return 1
    for rule, number in sorted(by_rule.items()):
        print(f"antennadeck: {rule}: {number}")
    print(f"kit antenna deck found {total} violations")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
