"""The block flow's antenna step (block/antennas.tcl) on routed cases

Each case is jl_rep_full_1 with one Metal2 wire, 0.2 um wide, on input A and
nothing else on the net, so no diffusion protects the gate. The kit's
cumulative ratio for Metal2 is 200, and the LEF gives A a gate area of
1.56 um2, so the limit lies at 200 * 1.56 um2 / 0.2 um = 1560 um of wire.
A wire of 1540 um must pass and one of 1580 um must fail. Had the LEF's gate
area been twice as large or half as large, both cases would agree.
"""
import os
import re
import shutil
import subprocess

import pytest

from jibeline import kit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "block", "antennas.tcl")
CASES = os.path.join(ROOT, "tests", "cases")


def _openroad(script, env, cwd):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is missing")
    return subprocess.run(["openroad", "-no_init", "-exit", script], env=os.environ | env, cwd=cwd,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)


def _routed(tmp_path, length):
    tech = os.path.join(kit.kit_root(), "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    make = tmp_path / "make.tcl"
    make.write_text(f"read_lef {tech}\nread_lef {ROOT}/lef/jl_rep_full_1.lef\n"
                    f"read_def {CASES}/antenna_{length}.def\nwrite_db case.odb\nexit\n")
    run = _openroad(str(make), {}, tmp_path)
    assert run.returncode == 0, run.stdout
    return tmp_path / "case.odb"


def _check(tmp_path, odb):
    return _openroad(SCRIPT, {"ODB": str(odb), "REPORT": str(tmp_path / "antennas.rpt")}, tmp_path)


def test_wire_short_of_the_limit_passes(tmp_path):
    run = _check(tmp_path, _routed(tmp_path, 1540))
    assert run.returncode == 0, run.stdout
    assert "check_antennas found 0 violating nets" in run.stdout


def test_wire_past_the_limit_fails(tmp_path):
    run = _check(tmp_path, _routed(tmp_path, 1580))
    assert run.returncode == 1, run.stdout
    assert "check_antennas found 1 violating nets" in run.stdout

    # OpenROAD's ratio against the hand calculation: (1580 um * 0.2 um) / 1.56 um2 = 202.6
    report = (tmp_path / "antennas.rpt").read_text()
    ratio = re.search(r"Cumulative area ratio:\s+([0-9.]+)\s+Required ratio:\s+200\.00", report)
    assert ratio, report
    assert float(ratio.group(1)) == pytest.approx(1580 * 0.2 / 1.56, rel=0.005)


def test_missing_database_fails(tmp_path):
    run = _check(tmp_path, tmp_path / "none.odb")
    assert run.returncode != 0
    assert "is missing" in run.stdout


def test_garbled_database_fails(tmp_path):
    odb = tmp_path / "bad.odb"
    odb.write_text("not a database\n")
    run = _check(tmp_path, odb)
    assert run.returncode != 0
    assert "violating nets" not in run.stdout


def test_unset_names_fail(tmp_path):
    run = _openroad(SCRIPT, {"ODB": "", "REPORT": ""}, tmp_path)
    assert run.returncode != 0
    assert "ODB is not set" in run.stdout
