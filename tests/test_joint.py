import re
from pathlib import Path

import pytest

from measure import joint
from measure.joint import JointError

ROOT = Path(__file__).parent.parent


def bench_values():
    text = (ROOT / "benches" / "sh_loop.sp").read_text()
    found = dict(re.findall(r"(?im)^xjoint(\w+)\s+\S+\s+0\s+cparasitic\s+c=([\d.]+)f", text))
    return {net: float(value) * 1e-15 for net, value in found.items()}


def test_the_loop_bench_holds_the_present_joint():
    # make extracted writes the extractions; a missing one fails here rather than skipping
    measured = joint.joint(ROOT / "build" / "extracted")
    written = bench_values()
    assert set(written) == set(joint.JOINT)
    for net, value in measured.items():
        assert written[net] == pytest.approx(value, abs=0.5e-15), net


def write(folder, name, cell, lines):
    (folder / f"{name}.spice").write_text(f".subckt {cell} a b\n" + "\n".join(lines) + f"\n.ends {cell}\n")


def test_the_joint_is_the_core_less_its_cells(tmp_path):
    write(tmp_path, "sh_core", "sh_core", ["Cw0 xm vss 5e-15", "Cw1 xm xp 1e-15", "Cw2 out vss 9e-15", "X0 xm g s b sg13_lv_nmos w=1u l=1u"])
    write(tmp_path, "ota_sh", "ota_sh", ["Cw0 inn vss 2e-15", "Cw1 out tail 4e-15"])
    write(tmp_path, "sh_network", "sh_network", ["Cw0 xm bs 1.5e-15", "Cw1 xp vss 0.5e-15"])
    result = joint.joint(tmp_path)
    assert result["xm"] == pytest.approx(2.5e-15)
    assert result["xp"] == pytest.approx(0.5e-15)
    assert result["out"] == pytest.approx(5e-15)


@pytest.mark.parametrize("damage", ["missing", "garbled", "empty"])
def test_a_missing_or_garbled_extraction_fails(tmp_path, damage):
    write(tmp_path, "sh_core", "sh_core", ["Cw0 xm vss 5e-15", "Cw1 xp vss 1e-15", "Cw2 out vss 9e-15"])
    write(tmp_path, "ota_sh", "ota_sh", ["Cw0 inn vss 2e-15"])
    write(tmp_path, "sh_network", "sh_network", ["Cw0 xm bs 1.5e-15"])
    if damage == "missing":
        (tmp_path / "ota_sh.spice").unlink()
    if damage == "garbled":
        write(tmp_path, "sh_network", "sh_network", ["Cw0 xm bs one_femtofarad"])
    if damage == "empty":
        write(tmp_path, "sh_core", "sh_core", ["X0 xm g s b sg13_lv_nmos w=1u l=1u"])
    with pytest.raises(JointError):
        joint.joint(tmp_path)
