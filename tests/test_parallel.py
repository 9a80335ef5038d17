import os
import subprocess
import sys

import pytest

from jibeline import characterise, corners, logic, parallel

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")
LIMITS = os.path.join(ROOT, "signoff", "jibeline.limits.toml")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "jl_rep_full_1.spice")


def merged_case():
    with open(CASE) as handle:
        return parallel.merge(handle.read(), CASE)


def test_identical_fingers_join():
    print("three identical NMOS fingers and two PMOS fingers join; a flipped and an edge finger stay apart")
    text, fingers, devices = merged_case()
    lines = text.splitlines()
    assert fingers == 7 and devices == 4
    assert "X0 Y A VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=3" in lines
    assert "X1 VSS A Y VSS sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=0.13u pre_layout=0 m=1" in lines
    assert "X3 Y A VSS VSS sg13_lv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0 m=1" in lines
    assert "X4 Y A VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0 m=2" in lines


def test_other_lines_kept_in_order():
    text, _, _ = merged_case()
    lines = text.splitlines()
    for kept in ("X7 A Y VSS rhigh l=6.05u w=0.5u b=0", "Rfloat0 net_1 0 1e15", "Cw0 A Y 1.5e-15",
                 "Cw1 Y VSS 2.25e-15", ".subckt fingers A Y VDD VSS", ".ends fingers"):
        assert kept in lines, kept
    assert lines.index(".subckt fingers A Y VDD VSS") < lines.index("X0 Y A VSS VSS sg13_lv_nmos ad=95f pd=0.88u "
                                                                      "as=95f ps=0.88u w=0.5u l=0.13u "
                                                                      "pre_layout=0 m=3")
    assert lines[-1] == ".ends fingers"


@pytest.mark.parametrize("spoil, message", [
    (lambda text: text.replace("w=0.5u l=0.13u pre_layout=0\nX1", "w=0.5u l= pre_layout=0\nX1"), "is not a parameter"),
    (lambda text: text.replace("pre_layout=0\nX1", "pre_layout=0\n+ nf=1\nX1"), "continuation line"),
    (lambda text: text.replace("pre_layout=0\nX1", "pre_layout=0 m=2\nX1"), "already has m=2"),
    (lambda text: text.replace("X5 Y A VSS VSS sg13_lv_nmos", "X5 Y A VSS sg13_lv_nmos"), "without four nodes"),
    (lambda text: "\n".join(line for line in text.splitlines() if "sg13_lv" not in line), "no MOS device"),
])
def test_garbled_netlist_fails(spoil, message):
    with open(CASE) as handle:
        text = handle.read()
    spoilt = spoil(text)
    assert spoilt != text
    with pytest.raises(parallel.ParallelError, match=message):
        parallel.merge(spoilt, "spoilt")


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jibeline.parallel", str(tmp_path / "none.spice"), "--out",
                             str(tmp_path / "out.spice")], capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode == 1 and "is missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def _delays(netlist, folder):
    corner = corners.corner("typ_1p20V_25C", LIMITS)
    entry = characterise.read_entry("jl_rep_full_1", os.path.join(ROOT, "signoff", "jibeline.toml"))
    job = characterise.plan("jl_rep_full_1", corner, netlist, entry)[0]
    os.makedirs(folder, exist_ok=True)
    result = characterise.characterise_job(job, folder)
    figures, _ = result["table"][logic.CELLS["jl_rep_full_1"].specify_point]
    return {key: value["delay"] for key, value in figures.items() if key[0] != "capacitance"}


def test_joined_netlist_simulates_as_magic_wrote_it(tmp_path):
    print("jl_rep_full_1 from Magic's fingers and from the joined netlist, at the typical specify point")
    if not os.path.isfile(EXTRACTED):
        pytest.fail(f"{EXTRACTED} is missing; run make first")
    with open(EXTRACTED) as handle:
        text, fingers, devices = parallel.merge(handle.read(), EXTRACTED)
    assert fingers == 32 and devices < fingers
    joined = tmp_path / "jl_rep_full_1.spice"
    joined.write_text(text)
    magic = _delays(EXTRACTED, str(tmp_path / "magic"))
    ours = _delays(str(joined), str(tmp_path / "joined"))
    assert set(magic) == set(ours) and magic
    for key in sorted(magic):
        print(f"{key}: {magic[key] * 1e12:.2f} ps from Magic's fingers, {ours[key] * 1e12:.2f} ps joined")
        assert ours[key] * 1e12 == pytest.approx(magic[key] * 1e12, rel=0.005)
